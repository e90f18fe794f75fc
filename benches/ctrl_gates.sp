Ocosh ctrl gate netlist on transistors, PD release to EN_BIAS, RUN and RDY
* ============================================================================
* ctrl_gates.sp  ctrl standard cells, cycles from PD release
* ============================================================================

* ============================================================================
* Timing
* ============================================================================
* VDD ramps in tramp with PD high, which clears every register. CLK starts
* after the ramp and rises through 50 % at tclk + k * period. PD falls at
* trelease, a quarter period before a rising edge, so each count below is the
* number of rising edges from PD falling to an output rising.
.param period   = 50n  edge = 125p  tramp = 200n
.param tclk     = {tramp + period}
.param trelease = {tclk + 4*period - period/4}
.param tstop    = {trelease + 20*period}
.csparam period   = {period}
.csparam tstop    = {tstop}
.csparam vdd      = {vdd}

* ============================================================================
* Supply, clock and PD
* ============================================================================
vsup   vdd  0   pwl(0 0 {tramp} {vdd})
vpd    pd   0   pwl(0 0 {tramp} {vdd} {trelease-edge/2} {vdd} {trelease+edge/2} 0)
vclk   clk  0   pulse(0 {vdd} {tclk-edge/2} {edge} {edge} {period/2-edge} {period})

* ============================================================================
* Device under test and loads
* ============================================================================
* Each output drives a net between blocks (30 fF) and an analog input.
xdut   vdd 0 clk pd en_bias run rdy ctrl
cen    en_bias 0 50f
crun   run     0 50f
crdy   rdy     0 50f

* ============================================================================
* Run and measurements
* ============================================================================
.control
set num_threads=1
save v(clk) v(pd) v(en_bias) v(run) v(rdy)
tran 0.5n $&tstop

* ---- output edges ----
* A failed measure keeps the value set here, which the check below refuses.
let half     = vdd/2
let t_pd     = -1
let t_en     = -1
let t_run    = -1
let t_rdy    = -1
meas tran t_pd  when v(pd)=$&half      fall=1
meas tran t_en  when v(en_bias)=$&half rise=1
meas tran t_run when v(run)=$&half     rise=1
meas tran t_rdy when v(rdy)=$&half     rise=1

* ---- outputs low while PD is high, from 100 ns into the ramp ----
let en_max  = -1
let run_max = -1
let rdy_max = -1
let tfrom   = 100n
meas tran en_max  max v(en_bias) from=$&tfrom to=$&t_pd
meas tran run_max max v(run)     from=$&tfrom to=$&t_pd
meas tran rdy_max max v(rdy)     from=$&tfrom to=$&t_pd
let parked_max_v = en_max
if run_max > parked_max_v
  let parked_max_v = run_max
end
if rdy_max > parked_max_v
  let parked_max_v = rdy_max
end

if (t_pd > 0) & (t_en > t_pd) & (t_run > t_en) & (t_rdy > t_run) & (en_max >= 0) & (run_max >= 0) & (rdy_max >= 0)
  let pd_en_cycles   = ceil((t_en - t_pd)/period)
  let pd_run_cycles  = ceil((t_run - t_pd)/period)
  let pd_rdy_cycles  = ceil((t_rdy - t_pd)/period)
  let en_run_cycles  = pd_run_cycles - pd_en_cycles
  let run_rdy_cycles = pd_rdy_cycles - pd_run_cycles
  echo "pd_en_cycles = $&pd_en_cycles"
  echo "pd_run_cycles = $&pd_run_cycles"
  echo "pd_rdy_cycles = $&pd_rdy_cycles"
  echo "en_run_cycles = $&en_run_cycles"
  echo "run_rdy_cycles = $&run_rdy_cycles"
  echo "parked_max_v = $&parked_max_v"
else
  echo "ctrl_gates: an output edge could not be measured"
end

let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc
.end

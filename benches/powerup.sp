Ocosh power-up from 0 V, first full-scale hold after 1.5 us
* ============================================================================
* powerup.sp  supply ramp from 0 V, hold error of the judged sample
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* VDD, VCM and PD ramp from 0 V in tramp. PD is released trelease after VDD
* is up. CLK stays low until the first whole period after the ramp, and then
* falls through 50 % half a period after each rising edge. The judged hold
* is the first whose t0 lies at least 1.5 us after VDD is up. The run also
* covers the first hold after RDY, which ctrl raises 14 cycles after PD falls
* (nready holds one cycle more), so it can be judged at any clock period.
* The edge parameter is the whole linear ramp, so 10 to 90 % takes 100 ps.
.param period   = 50n  edge = 125p  trelease = 50n  fs = 1.2  nready = 15
.param tclk     = {period*ceil(tramp/period)}
.param tjudge   = {tclk + period/2 + period*ceil((tramp + 1.5u - tclk - period/2)/period)}
.param tready   = {tramp + trelease + nready*period + period}
.param tstop    = {max(tjudge, tready) + 24.5n}

* The input toggles between -FS/2 and +FS/2 a quarter period after each t0,
* and reads +FS/2 in the judged hold, so the amplifier has slewed a full
* 1.2 V step since the previous hold.
.param tup      = {tjudge - 0.75*period - edge/2}
.param tin      = {tup - 2*period*floor(tup/(2*period))}
.csparam tjudge   = {tjudge}
.csparam tpdfall  = {tramp + trelease + edge/2}
.csparam vsupply  = {vdd}
.csparam tstop    = {tstop}
.csparam vcm      = {vcm}
.csparam fs       = {fs}

* ============================================================================
* Supply, reference and control
* ============================================================================
vsup   vdd  0   pwl(0 0 {tramp} {vdd})
vref   vcms 0   pwl(0 0 {tramp} {vcm})
rvcm   vcms vcm 50
vpd    pds  0   pwl(0 0 {tramp} {vdd} {tramp+trelease} {vdd} {tramp+trelease+edge} 0)
rpd    pds  pd  50
vclk   clks 0   pulse(0 {vdd} {tclk} {edge} {edge} {period/2-1.5*edge} {period})
rclk   clks clk 50

* ============================================================================
* Input, +-FS/2 square wave on the ramped VCM
* ============================================================================
vdiffp inps vcms pulse({-fs/4} {fs/4}  {tin} {edge} {edge} {period-edge} {2*period})
vdiffn inns vcms pulse({fs/4}  {-fs/4} {tin} {edge} {edge} {period-edge} {2*period})
rinp   inps inp 50
rinn   inns inn 50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut   vdd 0 inp inn vcm clk pd outp outn rdy ocosh
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1.00 pF
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Run and measurements
* ============================================================================
.control
set stress_currents
.endc
.include stress.inc

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(rdy) v(vdd) v(xdut.en_bias) v(xdut.run)

* A 0.5 ns step limit gives the judged hold error within 2e-4 %FS of a
* 0.1 ns run at tt, in a third of its time.
tran 0.5n $&tstop uic
write stress.raw

* ---- sampled input at t0 ----
let vin = v(inp) - v(inn)
let sampled = 1e3
meas tran sampled find vin at=$&tjudge

* ---- hold window, 18 to 24.5 ns ----
let held_err = abs(v(outp) - v(outn) - sampled)
let cm_err   = abs((v(outp) + v(outn))/2 - vcm)
let err_max  = -1
let cm_max   = -1
let tfrom    = tjudge + 18n
let tto      = tjudge + 24.5n
meas tran err_max max held_err from=$&tfrom to=$&tto
meas tran cm_max  max cm_err   from=$&tfrom to=$&tto

if (sampled < 10) & (err_max >= 0) & (cm_max >= 0)
  let hold_err_pct  = 100*err_max/fs
  let out_cm_err_mv = 1e3*cm_max
  echo "sampled_v = $&sampled"
  echo "hold_err_pct = $&hold_err_pct"
  echo "out_cm_err_mv = $&out_cm_err_mv"
else
  echo "powerup: the judged hold could not be measured"
end

* ---- first hold after RDY ----
* Every input level is a full-scale step from the one before, so the first
* hold that begins after RDY rises is judged as it comes.
let half  = vsupply/2
let trdy  = -1
let t0rdy = -1
meas tran trdy when v(rdy)=half rise=1
if trdy > 0
  meas tran t0rdy when v(clk)=half fall=1 td=$&trdy
end
let rdysampled = 1e3
let rdyerr     = -1
let rdycm      = -1
if t0rdy > 0
  meas tran rdysampled find vin at=$&t0rdy
  let tfrom = t0rdy + 18n
  let tto   = t0rdy + 24.5n
  let rdyheld = abs(v(outp) - v(outn) - rdysampled)
  meas tran rdyerr max rdyheld from=$&tfrom to=$&tto
  meas tran rdycm  max cm_err  from=$&tfrom to=$&tto
end
if (t0rdy > 0) & (abs(rdysampled) > 0.5) & (abs(rdysampled) < 10) & (rdyerr >= 0) & (rdycm >= 0)
  let rdy_ns            = 1e9*(trdy - tpdfall)
  let rdy_hold_err_pct  = 100*rdyerr/fs
  let rdy_cm_err_mv     = 1e3*rdycm
  echo "rdy_ns = $&rdy_ns"
  echo "rdy_sampled_v = $&rdysampled"
  echo "rdy_hold_err_pct = $&rdy_hold_err_pct"
  echo "rdy_cm_err_mv = $&rdy_cm_err_mv"
else
  echo "powerup: the first hold after RDY could not be measured"
end

* ---- waveforms for the datasheet ----
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(vdd) v(xdut.en_bias) v(xdut.run) v(rdy) v(clk) v(outp) v(outn)

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

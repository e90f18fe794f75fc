Ocosh output common mode kicked 0.3 V at the start of a hold
* ============================================================================
* cm_kick.sp  common-mode recovery within one hold
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* CLK falls at t0 = 25 ns + k * 50 ns, first at 75 ns, and PD is released
* at 30 ns. ctrl raises RDY at 700 ns. The kick source steps up 0.5 ns into
* the 19th hold (975 ns) and back down 0.5 ns into the 20th, so the output
* CM is thrown up in one hold and down in the next. The charge comes in
* through bench capacitors on the outputs and leaves the CMFB capacitors
* alone, so the loop sees a pure output CM error.
.param period   = 50n  edge = 125p
.param trelease = 30n
.param tkick    = {19.5*period + 0.5n}
.param vkick    = 1.8
.param ckick    = 0.7p
.param tstop    = 1050n
.csparam tstop  = {tstop}

* ============================================================================
* Supply, reference and control
* ============================================================================
vsup   vdd  0    {vdd}
vgnd   vss  0    0
vref   vcms 0    {vcm}
rvcm   vcms vcm  50
vpd    pds  0    pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rpd    pds  pd   50
vclk   clks 0    pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* ============================================================================
* Input, +FS/2 held
* ============================================================================
vdiffp inps vcms 0.3
vdiffn inns vcms -0.3
rinp   inps inp  50
rinn   inns inn  50

* ============================================================================
* Device under test, loads and kick
* ============================================================================
xdut   vdd vss inp inn vcm clk pd outp outn rdy ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vkick  kicks 0    pulse(0 {vkick} {tkick} {edge} {edge} {period-edge} {2*period})
rkick  kicks kick 50
ckickp kick outp  {ckick}
ckickn kick outn  {ckick}

* ============================================================================
* Run and measurements
* ============================================================================
.control
set num_threads=1
save v(clk) v(vdd) v(vcm) v(rdy) v(outp) v(outn)
* A 0.5 ns step limit read cm_err_mv within 0.06 mV of 100 ps runs at every
* corner, in a third of the time.
tran 100p $&tstop 0 0.5n
let half  = mean(v(vdd))/2
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let cmabs = abs(outcm)
let valid = 1
let trdy  = -1
meas tran trdy when v(rdy)=half rise=1

* ---- kicked holds ----
let start = vector(2)
let left  = vector(2)
let h = 0
foreach edge 19 20
  let t0 = -1
  meas tran t0 when v(clk)=half fall=$edge
  let tfrom = t0 + 0.5n
  let tto   = t0 + 3n
  let t18   = t0 + 18n
  let peak = -1
  let cm18 = 1e3
  meas tran peak max cmabs from=$&tfrom to=$&tto
  meas tran cm18 find outcm at=$&t18
  if (t0 < trdy) | (trdy < 0) | (peak < 0) | (abs(cm18) > 10)
    let valid = 0
  end
  let start[h] = peak
  let left[h]  = abs(cm18)
  let h = h + 1
end

* ---- figures ----
* A kick of less than 0.3 V would not test the recovery that the row asks for.
if valid = 1
  if vecmin(start) < 0.3
    echo "cm_kick: the kick moved the output CM by less than 0.3 V"
    let valid = 0
  end
end
if valid = 1
  let cm_start_mv = 1e3*vecmin(start)
  let cm_err_mv   = 1e3*vecmax(left)
  echo "cm_start_mv = $&cm_start_mv"
  echo "cm_err_mv = $&cm_err_mv"
else
  echo "cm_kick: the kicked holds could not be measured"
end
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

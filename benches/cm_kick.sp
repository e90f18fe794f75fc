Ocosh output common mode started 0.3 V above VCM, error in the first hold
* ============================================================================
* cm_kick.sp  recovery of the output common mode in one hold
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing and initial state
* ============================================================================
* The circuit runs from the operating point with PD low, and the transient
* starts with OUTP, OUTN and CMC raised by kick. CMC moves with the outputs,
* so the sense capacitors keep their operating-point charge and the loop sees
* a pure 0.3 V common-mode error. cmc0 is the operating-point level of CMC,
* set from an op run before the transient. CLK falls at t0 = 25 ns, after a
* full track, and the error is read 18 ns later.
.param period   = 50n  edge = 125p  fs = 1.2
.param kick     = 0.3
.param cmc0     = 0.9
.param tfirst   = 25n
.ic v(outp)={vcm+kick} v(outn)={vcm+kick} v(xdut.cmc)={cmc0+kick}

* ============================================================================
* Supply, reference and control
* ============================================================================
vsup   vdd  0    {vdd}
vgnd   vss  0    0
vref   vcms 0    {vcm}
rvcm   vcms vcm  50
vpd    pds  0    0
rpd    pds  pd   50
vclk   clks 0    pulse({vdd} 0 {tfirst-edge/2} {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* ============================================================================
* Input, +FS/2 held
* ============================================================================
vdiffp inps vcms {fs/4}
vdiffn inns vcms {-fs/4}
rinp   inps inp  50
rinn   inns inn  50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut   vdd vss inp inn vcm clk pd outp outn ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Run and measurements
* ============================================================================
.control
set num_threads=1

* ---- operating level of CMC ----
op
let cmc_op = v(xdut.cmc)
echo "cmc_op_v = $&cmc_op"
alterparam cmc0 = $&cmc_op
reset

* ---- transient from the kicked state ----
save v(clk) v(vdd) v(vcm) v(outp) v(outn)
tran 20p 50n 0 20p
let half  = mean(v(vdd))/2
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let t0 = -1
meas tran t0 when v(clk)=half fall=1
let cm0 = 1e3
let cm18 = 1e3
meas tran cm0 find outcm at=0.1n
let t18 = t0 + 18n
meas tran cm18 find outcm at=$&t18
if (t0 > 0) & (abs(cm18) < 10) & (abs(cm0) < 10)
  let cm_start_mv = 1e3*cm0
  let cm_err_mv   = 1e3*abs(cm18)
  echo "cm_start_mv = $&cm_start_mv"
  echo "cm_err_mv = $&cm_err_mv"
else
  echo "cm_kick: the first hold could not be measured"
end
rusage time
quit
.endc

.end

Ocosh full-scale step, hold error of three consecutive holds
* ============================================================================
* step.sp  hold error after full-scale steps, switch stress
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* CLK crosses 50 % rising at k * 50 ns and falling at t0 = 25 ns + k * 50 ns.
* PD is released at 30 ns. ctrl raises EN_BIAS at 100 ns, RUN at 600 ns and
* RDY at 700 ns. The judged holds start at the 14th, 15th and 16th falling
* edge (725, 775 and 825 ns), the first three after RDY, and sample -FS/2,
* +FS/2 and -FS/2.
.param period   = 50n  edge = 125p  fs = 1.2
.param trelease = 30n
.param tstop    = 850n
.csparam fs     = {fs}
.csparam tstop  = {tstop}

* ============================================================================
* Clock and input, +-FS/2 square wave
* ============================================================================
* Each side swings 0.3 V about VCM. The level changes 12.5 ns into every hold,
* so each hold follows a 1.2 V differential step, and is +FS/2 at every odd
* falling edge.
vclk   clks 0    pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period})
vdiffp inps vcms pulse({-fs/4} {fs/4}  {0.75*period-edge/2} {edge} {edge} {period-edge} {2*period})
vdiffn inns vcms pulse({fs/4}  {-fs/4} {0.75*period-edge/2} {edge} {edge} {period-edge} {2*period})

* ============================================================================
* Run
* ============================================================================
* The stress peaks within 1 ns of every P1 and P2 edge once the clocks run,
* the same at every edge. At the default reltol of 1e-3 its reading at
* ff_cold moved between 1.938 and 1.944 V with the step limit (20 ps to
* 0.5 ns), and 20 ps read 1.9405 V; with reltol 1e-4 it reads 1.9434 to
* 1.9437 V from 20 ps to 0.5 ns. With reltol 1e-4, the 0.2 ns limit keeps
* the hold error within 3e-4 %FS and the errors at 10 and 14 ns within
* 0.001 %FS of the 20 ps runs at every corner, in a fifth of their Newton
* iterations.
.options reltol=1e-4

.include stress.inc

* Each bootsw device is named with its kit model. Its stress comes from the
* operating-point vectors of the device itself (vgs, vds, vbs), so a terminal
* moved in the netlist is seen without editing this list.
.control
set num_threads=1
set judged = ( 14 15 16 )
set bootsw = ( xmsw.msky130_fd_pr__nfet_01v8   xmchg.msky130_fd_pr__pfet_01v8
+ xmbot.msky130_fd_pr__nfet_01v8  xmcln.msky130_fd_pr__nfet_01v8
+ xmin.msky130_fd_pr__nfet_01v8   xmgate.msky130_fd_pr__pfet_01v8
+ xmxp.msky130_fd_pr__pfet_01v8   xmxk.msky130_fd_pr__nfet_01v8
+ xmxn.msky130_fd_pr__nfet_01v8   xmdc.msky130_fd_pr__nfet_01v8
+ xmdis.msky130_fd_pr__nfet_01v8  xmdly.msky130_fd_pr__nfet_01v8
+ xmd1p.msky130_fd_pr__pfet_01v8  xmd1n.msky130_fd_pr__nfet_01v8
+ xmd2p.msky130_fd_pr__pfet_01v8  xmd2n.msky130_fd_pr__nfet_01v8
+ xmclp.msky130_fd_pr__pfet_01v8  xmcli.msky130_fd_pr__nfet_01v8
+ xmdcn.msky130_fd_pr__nfet_01v8  xmgxc.msky130_fd_pr__nfet_01v8
+ xmbnc.msky130_fd_pr__nfet_01v8  xmdsc.msky130_fd_pr__nfet_01v8
+ xmwv.msky130_fd_pr__pfet_01v8   xmwt.msky130_fd_pr__pfet_01v8 )
set pvgs = "[vgs]"
set pvds = "[vds]"
set pvbs = "[vbs]"
set stressed = ( )
foreach side @m.xdut.xsidep.xsw. @m.xdut.xsiden.xsw.
  foreach device $bootsw
    set stressed = ( $stressed $side$device )
  end
end
save v(vdd) v(clk) v(rdy) v(inp) v(inn) v(vcm) v(outp) v(outn)
+ v(xdut.p1e) v(xdut.tpp) v(xdut.tpn)
foreach device $stressed
  save $device$pvgs $device$pvds $device$pvbs
end

tran 20p $&tstop 0 0.2n
write stress.raw
.endc

.include hold_step.inc

* ============================================================================
* Measurements
* ============================================================================
.control
let outcm = (v(outp) + v(outn))/2 - v(vcm)

* ---- judged holds ----
* Signed errors at 10, 14, 18 and 24.5 ns are kept per hold. The top plates
* and the output difference left by the reset are read 0.1 ns before P1E
* crosses 50 %, because the 60 ps edge itself moves both plates by about
* 3 mV in common mode before the switch is open.
let err10  = vector(holds)
let err14  = vector(holds)
let err18  = vector(holds)
let err245 = vector(holds)
let tpdev  = vector(holds)
let resid  = vector(holds)
let cmdev  = vector(holds)
let h = 0
while (h < holds) & (valid = 1)
  let t0   = t0s[h]
  let herr = vout - vsamp[h]
  let e10  = 1e3
  let e14  = 1e3
  let e18  = 1e3
  let e245 = 1e3
  let tp = t0 + 10n
  meas tran e10 find herr at=$&tp
  let tp = t0 + 14n
  meas tran e14 find herr at=$&tp
  let tp = t0 + 18n
  meas tran e18 find herr at=$&tp
  let tp = t0 + 24.5n
  meas tran e245 find herr at=$&tp
  if (abs(e10) > 10) | (abs(e14) > 10) | (abs(e18) > 10) | (abs(e245) > 10)
    let valid = 0
  end
  let err10[h]  = e10
  let err14[h]  = e14
  let err18[h]  = e18
  let err245[h] = e245
  let te = -1
  meas tran te when v(xdut.p1e)=half fall=1 td=$&t0
  let tbefore = te - 0.1n
  let tpa = 1e3
  let tpb = 1e3
  meas tran tpa find v(xdut.tpp) at=$&tbefore
  meas tran tpb find v(xdut.tpn) at=$&tbefore
  let vcmte = 1e3
  meas tran vcmte find v(vcm) at=$&tbefore
  let tpdev[h] = max(abs(tpa - vcmte), abs(tpb - vcmte))
  let dte = 1e3
  meas tran dte find vout at=$&tbefore
  let resid[h] = abs(dte)
  if (te < 0) | (te > t0 + 2n)
    let valid = 0
  end
  let t18 = t0 + 18n
  let cme = 1e3
  meas tran cme find outcm at=$&t18
  let cmdev[h] = abs(cme)
  let h = h + 1
end

* ---- sampled levels ----
if valid = 1
  if (abs(vsamp[0] + 0.6) > 0.1) | (abs(vsamp[1] - 0.6) > 0.1) | (abs(vsamp[2] + 0.6) > 0.1)
    echo "step: the judged holds did not sample -FS/2, +FS/2, -FS/2"
    let valid = 0
  end
end

* ---- stress of both input switches ----
* All six terminal pairs follow from vgs, vds and vbs.
let stress = 0
set worst_name = none
foreach device $stressed
  let pairs = vector(6)
  let pairs[0] = vecmax(abs({$device}[vgs] - {$device}[vds]))
  let pairs[1] = vecmax(abs({$device}[vds]))
  let pairs[2] = vecmax(abs({$device}[vds] - {$device}[vbs]))
  let pairs[3] = vecmax(abs({$device}[vgs]))
  let pairs[4] = vecmax(abs({$device}[vgs] - {$device}[vbs]))
  let pairs[5] = vecmax(abs({$device}[vbs]))
  let k = 0
  foreach pair dg ds db gs gb sb
    if pairs[k] > stress
      let stress = pairs[k]
      set worst_name = "$device $pair"
    end
    let k = k + 1
  end
end

* ---- figures ----
if valid = 1
  let hold_err_pct  = 100*max(vecmax(errhigh), -vecmin(errlow))/fs
  let err_10ns_pct  = 100*vecmax(abs(err10))/fs
  let err_14ns_pct  = 100*vecmax(abs(err14))/fs
  let err_18ns_pct  = 100*vecmax(abs(err18))/fs
  let dout_p1e_mv   = 1e3*vecmax(resid)
  let tp_dev_mv     = 1e3*vecmax(tpdev)
  let out_cm_err_mv = 1e3*vecmax(cmdev)
  echo "hold_err_pct = $&hold_err_pct"
  echo "err_10ns_pct = $&err_10ns_pct"
  echo "err_14ns_pct = $&err_14ns_pct"
  echo "err_18ns_pct = $&err_18ns_pct"
  echo "dout_p1e_mv = $&dout_p1e_mv"
  echo "tp_dev_mv = $&tp_dev_mv"
  echo "out_cm_err_mv = $&out_cm_err_mv"
  echo "rdy_ns = $&rdy_ns"
else
  echo "step: the judged holds could not be measured"
end
if stress > 0
  echo "stress_v = $&stress"
  echo "stress set by $worst_name"
else
  echo "step: no bootsw device vectors were read"
end

* ---- waveforms for the datasheet ----
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vout vin v(clk) v(rdy)

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

Ocosh full-scale step, hold error of three consecutive holds
* ============================================================================
* step.sp  hold error after full-scale steps, switch stress
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* CLK crosses 50 % rising at k * 50 ns and falling at t0 = 25 ns + k * 50 ns.
* PD is released at 30 ns, so the first track starts at 50 ns. The judged
* holds start at the 6th, 7th and 8th falling edge (325, 375 and 425 ns) and
* sample -FS/2, +FS/2 and -FS/2.
.param period   = 50n  edge = 125p  fs = 1.2
.param trelease = 30n
.param tstop    = 450n
.csparam fs     = {fs}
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
* Input, +-FS/2 square wave
* ============================================================================
* Each side swings 0.3 V about VCM. The level changes 12.5 ns into every hold,
* so each hold follows a 1.2 V differential step, and is +FS/2 at every odd
* falling edge.
vdiffp inps vcms pulse({-fs/4} {fs/4}  {0.75*period-edge/2} {edge} {edge} {period-edge} {2*period})
vdiffn inns vcms pulse({fs/4}  {-fs/4} {0.75*period-edge/2} {edge} {edge} {period-edge} {2*period})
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
save v(vdd) v(vss) v(clk) v(inp) v(inn) v(vcm) v(outp) v(outn)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.tpp) v(xdut.tpn) v(xdut.bpp) v(xdut.bpn)
+ v(xdut.xsidep.xsw.gate) v(xdut.xsidep.xsw.top) v(xdut.xsidep.xsw.bot)
+ v(xdut.xsidep.xsw.gx) v(xdut.xsidep.xsw.casc) v(xdut.xsidep.xsw.clamp)
+ v(xdut.xsidep.xsw.dis) v(xdut.xsidep.xsw.p1bn) v(xdut.xsidep.xsw.p1bd)
+ v(xdut.xsiden.xsw.gate) v(xdut.xsiden.xsw.top) v(xdut.xsiden.xsw.bot)
+ v(xdut.xsiden.xsw.gx) v(xdut.xsiden.xsw.casc) v(xdut.xsiden.xsw.clamp)
+ v(xdut.xsiden.xsw.dis) v(xdut.xsiden.xsw.p1bn) v(xdut.xsiden.xsw.p1bd)
tran 20p $&tstop 0 20p

let vdd_v  = mean(v(vdd))
let half   = vdd_v/2
let vin    = v(inp) - v(inn)
let vout   = v(outp) - v(outn)
let outcm  = (v(outp) + v(outn))/2 - v(vcm)
let valid  = 1

* ---- judged holds, one pass each ----
* Signed errors at 10, 14, 18 and 24.5 ns, the worst error over the window
* and the top plates are kept per hold. The top plates and the output
* difference left by the reset are read 0.1 ns before P1E crosses 50 %,
* because the 60 ps edge itself moves both plates by about 3 mV in common
* mode before the switch is open.
let err10  = vector(3)
let err14  = vector(3)
let err18  = vector(3)
let err245 = vector(3)
let t0s    = vector(3)
let vsamp  = vector(3)
let wmax   = vector(3)
let tpdev  = vector(3)
let resid  = vector(3)
let cmdev  = vector(3)
let h = 0
foreach edge 6 7 8
  let t0 = -1
  meas tran t0 when v(clk)=half fall=$edge
  if t0 < 0
    let valid = 0
    break
  end
  let t0s[h] = t0
  let tsamp = t0
  let vs = 1e3
  meas tran vs find vin at=$&tsamp
  let vsamp[h] = vs
  let herr = vout - vs
  let e10 = 1e3
  let e14 = 1e3
  let e18 = 1e3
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
  let tfrom = t0 + 18n
  let tto   = t0 + 24.5n
  let wm = -1
  let aerr = abs(herr)
  meas tran wm max aerr from=$&tfrom to=$&tto
  let wmax[h] = wm
  let te = -1
  meas tran te when v(xdut.p1e)=half fall=1 td=$&tsamp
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
  if (te < 0) | (te > t0 + 2n) | (wm < 0)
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
* Each entry is a bootsw device and its drain, gate, source and body nets.
set switch_p = ( xsidep.xmsw   inp                    xdut.xsidep.xsw.gate   xdut.bpp               xdut.xsidep.xsw.bot
+ xsidep.xmchg  xdut.xsidep.xsw.top    xdut.xsidep.xsw.gate   vdd                    xdut.xsidep.xsw.top
+ xsidep.xmbot  xdut.xsidep.xsw.bot    xdut.p1b               vss                    vss
+ xsidep.xmcln  xdut.xsidep.xsw.bot    xdut.xsidep.xsw.clamp  vss                    vss
+ xsidep.xmin   inp                    xdut.xsidep.xsw.gate   xdut.xsidep.xsw.bot    xdut.xsidep.xsw.bot
+ xsidep.xmgate xdut.xsidep.xsw.gate   xdut.xsidep.xsw.gx     xdut.xsidep.xsw.top    xdut.xsidep.xsw.top
+ xsidep.xmxp   xdut.xsidep.xsw.gx     xdut.p1                vdd                    vdd
+ xsidep.xmxk   xdut.xsidep.xsw.gx     xdut.p1                xdut.xsidep.xsw.bot    xdut.xsidep.xsw.bot
+ xsidep.xmxn   xdut.xsidep.xsw.gx     xdut.xsidep.xsw.gate   xdut.xsidep.xsw.bot    xdut.xsidep.xsw.bot
+ xsidep.xmdc   xdut.xsidep.xsw.gate   vdd                    xdut.xsidep.xsw.casc   xdut.xsidep.xsw.bot
+ xsidep.xmdis  xdut.xsidep.xsw.casc   xdut.p1b               xdut.xsidep.xsw.dis    vss
+ xsidep.xmdly  xdut.xsidep.xsw.dis    xdut.xsidep.xsw.p1bd   vss                    vss
+ xsidep.xmd1p  xdut.xsidep.xsw.p1bn   xdut.p1b               vdd                    vdd
+ xsidep.xmd1n  xdut.xsidep.xsw.p1bn   xdut.p1b               vss                    vss
+ xsidep.xmd2p  xdut.xsidep.xsw.p1bd   xdut.xsidep.xsw.p1bn   vdd                    vdd
+ xsidep.xmd2n  xdut.xsidep.xsw.p1bd   xdut.xsidep.xsw.p1bn   vss                    vss
+ xsidep.xmclp  xdut.xsidep.xsw.clamp  xdut.xsidep.xsw.casc   vdd                    vdd
+ xsidep.xmcli  xdut.xsidep.xsw.clamp  xdut.xsidep.xsw.casc   vss                    vss )
set switch_n = ( xsiden.xmsw   inn                    xdut.xsiden.xsw.gate   xdut.bpn               xdut.xsiden.xsw.bot
+ xsiden.xmchg  xdut.xsiden.xsw.top    xdut.xsiden.xsw.gate   vdd                    xdut.xsiden.xsw.top
+ xsiden.xmbot  xdut.xsiden.xsw.bot    xdut.p1b               vss                    vss
+ xsiden.xmcln  xdut.xsiden.xsw.bot    xdut.xsiden.xsw.clamp  vss                    vss
+ xsiden.xmin   inn                    xdut.xsiden.xsw.gate   xdut.xsiden.xsw.bot    xdut.xsiden.xsw.bot
+ xsiden.xmgate xdut.xsiden.xsw.gate   xdut.xsiden.xsw.gx     xdut.xsiden.xsw.top    xdut.xsiden.xsw.top
+ xsiden.xmxp   xdut.xsiden.xsw.gx     xdut.p1                vdd                    vdd
+ xsiden.xmxk   xdut.xsiden.xsw.gx     xdut.p1                xdut.xsiden.xsw.bot    xdut.xsiden.xsw.bot
+ xsiden.xmxn   xdut.xsiden.xsw.gx     xdut.xsiden.xsw.gate   xdut.xsiden.xsw.bot    xdut.xsiden.xsw.bot
+ xsiden.xmdc   xdut.xsiden.xsw.gate   vdd                    xdut.xsiden.xsw.casc   xdut.xsiden.xsw.bot
+ xsiden.xmdis  xdut.xsiden.xsw.casc   xdut.p1b               xdut.xsiden.xsw.dis    vss
+ xsiden.xmdly  xdut.xsiden.xsw.dis    xdut.xsiden.xsw.p1bd   vss                    vss
+ xsiden.xmd1p  xdut.xsiden.xsw.p1bn   xdut.p1b               vdd                    vdd
+ xsiden.xmd1n  xdut.xsiden.xsw.p1bn   xdut.p1b               vss                    vss
+ xsiden.xmd2p  xdut.xsiden.xsw.p1bd   xdut.xsiden.xsw.p1bn   vdd                    vdd
+ xsiden.xmd2n  xdut.xsiden.xsw.p1bd   xdut.xsiden.xsw.p1bn   vss                    vss
+ xsiden.xmclp  xdut.xsiden.xsw.clamp  xdut.xsiden.xsw.casc   vdd                    vdd
+ xsiden.xmcli  xdut.xsiden.xsw.clamp  xdut.xsiden.xsw.casc   vss                    vss )
set devices = ( $switch_p $switch_n )
let stress = 0
set worst_name = none
let i = 1
while i < $#devices
  set name = $devices[$&i]
  let j = i + 1
  set nd = $devices[$&j]
  let j = i + 2
  set ng = $devices[$&j]
  let j = i + 3
  set ns = $devices[$&j]
  let j = i + 4
  set nb = $devices[$&j]
  let pairs = vector(6)
  let pairs[0] = vecmax(abs(v($nd) - v($ng)))
  let pairs[1] = vecmax(abs(v($nd) - v($ns)))
  let pairs[2] = vecmax(abs(v($nd) - v($nb)))
  let pairs[3] = vecmax(abs(v($ng) - v($ns)))
  let pairs[4] = vecmax(abs(v($ng) - v($nb)))
  let pairs[5] = vecmax(abs(v($ns) - v($nb)))
  let k = 0
  foreach pair dg ds db gs gb sb
    if pairs[k] > stress
      let stress = pairs[k]
      set worst_name = "$name $pair"
    end
    let k = k + 1
  end
  let i = i + 5
end

* ---- figures ----
if valid = 1
  let hold_err_pct          = 100*vecmax(wmax)/fs
  let err_10ns_pct          = 100*vecmax(abs(err10))/fs
  let err_14ns_pct          = 100*vecmax(abs(err14))/fs
  let err_18ns_pct          = 100*vecmax(abs(err18))/fs
  let dout_p1e_mv           = 1e3*vecmax(resid)
  let tp_dev_mv             = 1e3*vecmax(tpdev)
  let out_cm_err_mv         = 1e3*vecmax(cmdev)
  echo "hold_err_pct = $&hold_err_pct"
  echo "err_10ns_pct = $&err_10ns_pct"
  echo "err_14ns_pct = $&err_14ns_pct"
  echo "err_18ns_pct = $&err_18ns_pct"
  echo "dout_p1e_mv = $&dout_p1e_mv"
  echo "tp_dev_mv = $&tp_dev_mv"
  echo "out_cm_err_mv = $&out_cm_err_mv"
else
  echo "step: the judged holds could not be measured"
end
echo "stress_v = $&stress"
echo "stress set by $worst_name"

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

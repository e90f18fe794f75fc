Ocosh hold loop, differential loop gain and phase margin
* ============================================================================
* hold_loop.sp  loop gain of the hold configuration
* ============================================================================
.include ../netlist/ocosh.spice
.include settled_cm.inc

* ---- supplies and hold-phase levels ----
vsup     vdd    0  {vdd}
vvcmsrc  vcmsrc 0  {vcm}
rvcm     vcmsrc vcm 50
vp1      p1     0  0
vp1b     p1b    0  {vdd}
vp1e     p1e    0  0
vp1eb    p1eb   0  {vdd}
vp2      p2     0  {vdd}
vp2b     p2b    0  0
vpark    park   0  0
vpd      pd     0  0

* ---- inputs, held off by the open input switches ----
vinsrc   insrc  0  {vcm}
rinp     insrc  inp 50
rinn     insrc  inn 50

* ---- top level in hold, built from its own subcircuits ----
xsidep   vdd 0 inp bpp tpp outp vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xsiden   vdd 0 inn bpn tpn outn vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xota     vdd 0 xinp xinn outp outn cmc vbcm ibias p1e ota
xcmfb    vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b park cmfb
xbias    vdd 0 pd ibias bias
xclp     outp   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvcm1   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcvcm2   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
cwoutp   outp   0   30f
cwoutn   outn   0   30f
cwvcm    vcm    0   30f
cwcmc    cmc    0   30f
cwvbcm   vbcm   0   30f
cwibias  ibias  0   30f

* ---- loop opening at the amplifier inputs ----
* Each top plate reaches the input that inverts its own output through a
* voltage source, and a current source feeds that input. Two AC runs, one
* with each injection, give the loop gain with the true loading on both sides
* of the cut (double injection). The two sides are driven in antiphase, so the
* result is the differential loop gain.
vinjp    xinp   tpn  dc 0 ac 1
vinjn    xinn   tpp  dc 0 ac 1 180
iinjp    0      xinp dc 0 ac 0
iinjn    0      xinn dc 0 ac 0 180

* ---- DC paths ----
* The top plates float in hold and take, through 1 GH, their level in the
* settled holds of the whole circuit, which the top-plate switch leaves about
* 10 mV below VCM. CMC is a capacitive node of the CMFB, tied through 1 GH to
* the output CM less the shift that the CMFB holds between them in the
* settled holds, so the output CM loop is closed at DC. All are open at every
* frequency judged (1 kHz and up).
vtpdc    tpdc   0     {vcm}
ltpp     tpp    tpdc  1G
ltpn     tpn    tpdc  1G
lop      outp   ocm   1G
lon      outn   ocm   1G
vshift   ocm    cmcdc 0.25
lcmc     cmcdc  cmc   1G

* ---- operating-point probes ----
* A minimum NMOS on each node, its drain, source and body on ground, keeps
* the node's voltage as its own vgs for the operating point of the last
* analysis, which .ac and .noise each find anew. Outputs, first-stage
* outputs, CMC and the tail, as in the vector settled.
xprobe1  0 outp            0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe2  0 outn            0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe3  0 xota.xp         0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe4  0 xota.xn         0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe5  0 cmc             0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe6  0 xota.xcore_tail 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.param opbound = 3m
.csparam opbound = {opbound}

* ---- absolute temperature for kT ----
btk      tk     0     v = temper + 273.15

.control
set num_threads=1

* ---- operating point from the settled holds ----
* The output CM of this operating point must lie within cmopbound of the
* settled holds, or the loop is judged about a state the circuit never has.
if $settled_ok = 0
  echo "hold_loop: the output CM of the whole circuit did not settle"
  quit
end
let shift = $settled_cm - $settled_cmc
alter vshift dc = $&shift
alter vtpdc dc = $settled_tp

* ---- every analysis against the settled holds ----
* opdev is the largest distance of a probed node from the settled holds
* over this operating point and those of the four analyses below. More than
* opbound means that an analysis found another state of the circuit, such
* as one from ngspice's transient fallback, and the bench then prints no
* phase margin or noise.
set pvgs = "[vgs]"
set probes = ( @m.xprobe1.msky130_fd_pr__nfet_01v8 @m.xprobe2.msky130_fd_pr__nfet_01v8
+ @m.xprobe3.msky130_fd_pr__nfet_01v8 @m.xprobe4.msky130_fd_pr__nfet_01v8
+ @m.xprobe5.msky130_fd_pr__nfet_01v8 @m.xprobe6.msky130_fd_pr__nfet_01v8 )
set opdev = 0
op
let k = 1
foreach probe $probes
  let dev = abs($probe$pvgs - $settled_levels[$&k])
  if dev > $opdev
    set opdev = "$&dev"
  end
  let k = k + 1
end
let out_cm_v      = $settled_cm
let out_cm_ac_v   = (v(outp) + v(outn))/2
let cm_op_diff_mv = 1e3*(out_cm_ac_v - out_cm_v)
print out_cm_v out_cm_ac_v cm_op_diff_mv
if abs(out_cm_ac_v - out_cm_v) > cmopbound
  echo "hold_loop: the operating point's output CM is off the settled holds"
  quit
end

let temp_k = v(tk)
let cs_f = @c.xsidep.xcs.c1[capacitance]
set tkv = "$&temp_k"
set csv = "$&cs_f"

* ---- voltage injection ----
ac dec 40 1e3 10e9
let vx1 = (v(xinp) - v(xinn))/2
let iv1 = (i(vinjp) - i(vinjn))/2
let aol = (v(outp) - v(outn))/(v(xinp) - v(xinn))
set injv = $curplot
let k = 1
foreach probe $probes
  let dev = abs($probe$pvgs - $settled_levels[$&k])
  if dev > $opdev
    set opdev = "$&dev"
  end
  let k = k + 1
end

* ---- current injection ----
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1e3 10e9
let vx2 = (v(xinp) - v(xinn))/2
let iv2 = (i(vinjp) - i(vinjn))/2
let k = 1
foreach probe $probes
  let dev = abs($probe$pvgs - $settled_levels[$&k])
  if dev > $opdev
    set opdev = "$&dev"
  end
  let k = k + 1
end

* ---- loop gain ----
* Combination of the two runs after Tian and others, "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001.
let den  = 2*({$injv}.iv1*vx2 - {$injv}.vx1*iv2) + {$injv}.vx1 + iv2
let tl   = -1/(1 - 1/den)
let tdb  = db(tl)
let tph  = 180/pi*cph(tl)
let tre  = real(tl)
meas ac t_lf_db  find tdb at=1e3
meas ac t_lf_re  find tre at=1e3
meas ac ugf_loop_hz when tdb=0
meas ac ph_ugf   find tph when tdb=0

* Feedback factor Cs/(Cs + Cin + Cpar) as the loop gain over the amplifier's
* own gain, read at 10 MHz, well between the DC paths and the crossover.
let beta_f = mag(tl/{$injv}.aol)
meas ac beta_fb find beta_f at=10e6
set bfv = "$&beta_fb"

* A negative loop has a positive real loop gain at 1 kHz.
let op_dev_mv = 1e3*$opdev
print op_dev_mv
if $opdev > opbound
  echo "hold_loop: an analysis left the settled operating point by $&op_dev_mv mV"
else
  if t_lf_re > 0
    let pm_deg = 180 + ph_ugf
    print pm_deg
    let gmargin = -tdb
    meas ac f180_hz when tph=-180
    meas ac gain_margin_db find gmargin when tph=-180
    let f180_over_ugf = f180_hz/ugf_loop_hz
    print f180_over_ugf
  else
    echo "loop gain sign is wrong: positive feedback at 1 kHz, no phase margin printed"
  end
end

* ---- output noise in hold ----
* Amplifier, switches, CMFB and bias as they sit in hold. noise_hold_uv is
* the plain integral from 1 kHz to 10 GHz.
alter iinjp acmag = 0
alter iinjn acmag = 0
noise v(outp,outn) vinjp dec 20 1e3 10e9
let noise_hold_uv = 1e6*onoise_total
let k = 1
foreach probe $probes
  let dev = abs($probe$pvgs - $settled_levels[$&k])
  if dev > $opdev
    set opdev = "$&dev"
  end
  let k = k + 1
end

* The spectrum is the plot that the noise analysis made just before the
* integrated one.
set integrated = $curplot
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot $integrated
print noise_hold_uv
set nhv = "$&noise_hold_uv"

* The estimate integrates from 1 MHz. The top plates are reset every track,
* so noise that integrates on a floating plate (shot noise of the off well
* ties, through the 1 GH paths) grows over one hold only. For its 1/f^2
* spectrum the integral from 1/(4 pi^2 T) equals that growth over T = 24.5 ns,
* about 1 MHz. The part left out, mostly that term with some amplifier
* flicker, is printed as noise_below_1mhz_uv. The kT/C noise sampled onto Cs
* when P1E falls adds 2kT/(beta Cs) in power, with beta and Cs as this run
* has them.
noise v(outp,outn) vinjp dec 20 1e6 10e9
let noise_band_v = onoise_total
let k = 1
foreach probe $probes
  let dev = abs($probe$pvgs - $settled_levels[$&k])
  if dev > $opdev
    set opdev = "$&dev"
  end
  let k = k + 1
end
let noise_below_1mhz_uv = 1e6*sqrt(abs(($nhv)^2*1e-12 - noise_band_v^2))
print noise_below_1mhz_uv
let ktc_v = sqrt(2*1.380649e-23*$tkv/($bfv*$csv))
let ktc_uv = 1e6*ktc_v
print ktc_uv
let noise_estimate_uv = 1e6*sqrt(noise_band_v^2 + ktc_v^2)
let op_dev_mv = 1e3*$opdev
print op_dev_mv
if $opdev > opbound
  echo "hold_loop: an analysis left the settled operating point by $&op_dev_mv mV"
else
  print noise_estimate_uv
end

* ---- run time ----
rusage time
.endc
.end

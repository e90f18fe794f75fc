Ocosh ground rejection, 20 mV tone between circuit and bench ground
* ============================================================================
* rej_gnd.sp  ground tone against the held differential output
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* CLK falls through 50 % at t0 = 25 ns + k * 50 ns. PD is released at tpark,
* the first hold after that is k = 0, and holds 0 to nwarm-1 are dropped.
* Eight holds are dropped because the output common mode takes
* about six holds to settle after PD falls, and a start-up residue in a
* 16-sample record swamps bin 4. The powerup bench judges start-up itself.
* The edge parameter is the whole linear ramp, so 10 to 90 % takes 100 ps.
.param period = 50n  edge = 125p  tpark = 100n  nwarm = 8  nrecord = 16
.param tone   = 20m  tonebin = 4
.param tfirst = {25n + period*(ceil((tpark - 25n)/period) + nwarm)}
.param tstop  = {tfirst + (nrecord-1)*period + 24.5n}
.csparam period   = {period}
.csparam nrecord  = {nrecord}
.csparam tfirst   = {tfirst}
.csparam tstop    = {tstop}
.csparam tone     = {tone}
.csparam tonebin  = {tonebin}

* ============================================================================
* Ground tone, supply, reference and control
* ============================================================================
* The tone lifts the circuit ground vss against the bench ground 0. VDD is
* stacked on vss, so only the ground moves, while the inputs, VCM, PD and
* CLK stay on the bench ground.
vgnd   vss  0   sin(0 {tone} {ftone})
vsup   vdd  vss {vdd}
vref   vcms 0   {vcm}
rvcm   vcms vcm 50
vpd    pds  0   pwl(0 {vdd} {tpark} {vdd} {tpark+edge} 0)
rpd    pds  pd  50
vclk   clks 0   pulse(0 {vdd} 0 {edge} {edge} {period/2-1.5*edge} {period})
rclk   clks clk 50

* ============================================================================
* Input at +FS/4, differential +0.3 V
* ============================================================================
vinp   inps 0   {vcm+0.15}
vinn   inns 0   {vcm-0.15}
rinp   inps inp 50
rinn   inns inn 50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut   vdd vss inp inn vcm clk pd outp outn ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1.00 pF
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Run and measurements
* ============================================================================
* The record is 16 samples at 20 MS/s, so the bins are 1.25 MHz apart. A
* 5 MHz tone falls in bin 4, and 45 MHz aliases to 45 - 40 = 5 MHz, also
* bin 4. Both are coherent over the 800 ns record, so no window is needed.
* At the default reltol the numerical floor of a held sample is near 20 uV,
* so a figure above about 60 dB only says that the tone lies below it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n $&tstop
set tranplot = $curplot

* ---- held samples at t0 + 18 ns ----
let vout  = v(outp) - v(outn)
let held  = vector(nrecord)
let tread = vector(nrecord)
let bad   = 0
let k = 0
while k < nrecord
  let tnow = tfirst + k*period + 18n
  let tread[k] = tnow
  let sample = 1e3
  meas tran sample find vout at=$&tnow
  if sample > 10
    let bad = bad + 1
  end
  let held[k] = sample
  let k = k + 1
end

* ---- tone at bin 4 ----
if bad = 0
  let n      = vector(nrecord)
  let re     = 2*mean(held*cos(2*pi*tonebin*n/nrecord))
  let im     = 2*mean(held*sin(2*pi*tonebin*n/nrecord))
  let level  = sqrt(re*re + im*im)
  let rej_db = 20*log10(tone/level)
  echo "rej_db = $&rej_db"
  setplot new
  let tread = {$tranplot}.tread
  let held  = {$tranplot}.held
  setscale tread
  wrdata held.txt held
else
  echo "rej_gnd: $&bad held samples could not be read"
end

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

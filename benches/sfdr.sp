Ocosh SFDR and power, full-scale sine at 31/64 of 20 MS/s
* ============================================================================
* sfdr.sp  held-sample record near Nyquist, supply power
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* CLK falls through 50 % at t0 = 25 ns + k * 50 ns. PD is released at tpark,
* the first hold after that is k = 0, and holds 0 to nwarm-1 are dropped.
* ctrl raises RDY at 700 ns, so the record starts with the first hold after
* it, at 725 ns. The edge parameter is the whole linear ramp, so 10 to 90 %
* takes 100 ps.
.param period = 50n  edge = 125p  tpark = 30n  nwarm = 13  nrecord = 64
.param fin    = {31/64/period}
.param tfirst = {25n + period*(ceil((tpark - 25n)/period) + nwarm)}
.param tstop  = {tfirst + (nrecord-1)*period + 24.5n}
.csparam period   = {period}
.csparam nrecord  = {nrecord}
.csparam tfirst   = {tfirst}
.csparam tstop    = {tstop}
.csparam vdd      = {vdd}

* ============================================================================
* Supply, reference and control
* ============================================================================
vsup   vdd  0   {vdd}
vref   vcms 0   {vcm}
rvcm   vcms vcm 50
vpd    pds  0   pwl(0 {vdd} {tpark} {vdd} {tpark+edge} 0)
rpd    pds  pd  50
vclk   clks 0   pulse(0 {vdd} 0 {edge} {edge} {period/2-1.5*edge} {period})
rclk   clks clk 50

* ============================================================================
* Input, 0.3 V amplitude per side
* ============================================================================
vinp   inps 0   sin({vcm} 0.3  {fin})
vinn   inns 0   sin({vcm} -0.3 {fin})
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
* The default reltol leaves a numerical spur floor near -88 dBc, so it is
* tightened here.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rdy) i(vsup)
tran 0.1n $&tstop
set tranplot = $curplot

* ---- supply power over the record ----
let ivdd = 1
meas tran ivdd avg i(vsup) from=$&tfirst to=$&tstop
if ivdd < 0
  let power_mw = -ivdd*vdd*1e3
  echo "power_mw = $&power_mw"
else
  echo "sfdr: no supply current over the record"
end

* ---- held samples at t0 + 18 ns ----
let vout  = v(outp) - v(outn)
let held  = vector(nrecord)
let tread = vector(nrecord)
let bad   = 0
let trdy  = -1
meas tran trdy when v(rdy)=vdd/2 rise=1
if (trdy < 0) | (trdy > tfirst)
  echo "sfdr: RDY did not rise before the record"
  let bad = 1
end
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

* A failed find keeps the old value, so any miss leaves no sample file and
* spectrum.py fails on it.
if bad = 0
  setplot new
  let tread = {$tranplot}.tread
  let held  = {$tranplot}.held
  setscale tread
  wrdata held.txt held
else
  echo "sfdr: $&bad held samples could not be read"
end

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

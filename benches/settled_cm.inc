* ============================================================================
* settled_cm.inc  output CM and CMC from settled holds of the whole circuit
* ============================================================================
* The AC benches include this file ahead of their own control block. Its
* transient runs the clocked whole circuit with both inputs at VCM until the
* CMFB has settled, and hands the settled output CM and CMC to the bench as
* the variables settled_cm and settled_cmc, with settled_ok 1 when the
* last two holds agree. The whole circuit has its own
* supply and nets (prefix tr), so it leaves the bench's circuit alone. The
* list settled_levels holds its outputs, first-stage outputs, CMC and tail
* at the end of the last hold, and settled_tp the CM of its top plates.

* ============================================================================
* Timing
* ============================================================================
* CLK falls through 50 % at t0 = 25 ns + k * 50 ns and PD is released at
* 30 ns. ctrl releases the clocks and PARK at 600 ns, before the hold at
* 625 ns, and the CMFB's refresh leaves 40 % of any CM error after each
* cycle. Each hold is read 24 ns after t0, just before track, and the last
* two reads must agree within settlebound.
.param trperiod = 50n  tredge = 125p  trrelease = 30n
.param trholds  = 22   settlebound = 0.5m
.param trstop   = {25n + trholds*trperiod}
.csparam trperiod    = {trperiod}
.csparam trholds     = {trholds}
.csparam trstop      = {trstop}
.csparam settlebound = {settlebound}

* ---- agreement with the bench ----
* The output CM at the bench's own operating point must lie within 5 mV of
* the settled holds, or the bench judges a state that the circuit never has.
.param cmopbound = 5m
.csparam cmopbound = {cmopbound}

* ============================================================================
* Whole circuit, inputs at VCM
* ============================================================================
vtrsup  trvdd  0      {vdd}
vtrref  trvcms 0      {vcm}
rtrvcm  trvcms trvcm  50
vtrpd   trpds  0      pwl(0 {vdd} {trrelease} {vdd} {trrelease+tredge} 0)
rtrpd   trpds  trpd   50
vtrclk  trclks 0      pulse(0 {vdd} {trperiod-tredge/2} {tredge} {tredge} {trperiod/2-tredge} {trperiod})
rtrclk  trclks trclk  50
rtrinp  trvcms trinp  50
rtrinn  trvcms trinn  50
xtr     trvdd 0 trinp trinn trvcm trclk trpd troutp troutn trrdy ocosh
xtrlp   troutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtrln   troutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Transient and settled holds
* ============================================================================
* The transient starts from zero with VDD up and PD high (uic). From the
* operating point of the whole netlist, the bench's circuit included, it
* stopped on a too small timestep at the PD edge (xtr.xclk.pdb) at tt. A
* 0.5 ns step limit reads the settled CM within 0.03 mV of a 0.1 ns run at
* tt, in 40 % of its time. 22 holds at a 2 ns limit read it within
* 0.08 mV, the phase margin within 0.01 degree and the noise estimate
* within 0.02 uV of 28 holds at 0.5 ns (every hold_loop run), and each
* hold_loop run took about half its former time. The save list is cleared
* afterwards, so the bench's own analyses keep every vector.
.control
set num_threads=1
save v(troutp) v(troutn) v(xtr.cmc) v(xtr.xota.xp) v(xtr.xota.xn) v(xtr.xota.xcore_tail)
+ v(xtr.tpp) v(xtr.tpn)
tran 0.5n $&trstop 0 2n uic
delete all

* The whole circuit is unpowered for the bench's own analyses. Left powered,
* with ctrl parked in it, it read hold_loop's .noise 37 % low at tt, 125 C
* and 1.89 V (132.6 uV against 209.8 uV) with the same loop gain.
alter vtrsup dc = 0
alter vtrref dc = 0
let trcm    = (v(troutp) + v(troutn))/2
let cmhold  = vector(trholds)
let cmchold = vector(trholds)
let k = 0
while k < trholds
  let tread = 25n + k*trperiod + 24n
  let cmk  = 1e3
  let cmck = 1e3
  meas tran cmk  find trcm       at=$&tread
  meas tran cmck find v(xtr.cmc) at=$&tread
  let cmhold[k]  = cmk
  let cmchold[k] = cmck
  let k = k + 1
end
let last  = trholds - 1
let drift = abs(cmhold[last] - cmhold[last-1])
let settled_cm_v  = cmhold[last]
let settled_cmc_v = cmchold[last]
set settled_cm  = "$&settled_cm_v"
set settled_cmc = "$&settled_cmc_v"

* ---- nodes of the last hold, for the bench's operating point ----
* Outputs, first-stage outputs, CMC and the tail, in that order.
let tread   = 25n + last*trperiod + 24n
let settled = vector(6)
let k = 0
foreach node v(troutp) v(troutn) v(xtr.xota.xp) v(xtr.xota.xn) v(xtr.cmc) v(xtr.xota.xcore_tail)
  let level = 1e3
  meas tran level find $node at=$&tread
  let settled[k] = level
  let k = k + 1
end
set settled_levels = ( $&settled )
let trtp = (v(xtr.tpp) + v(xtr.tpn))/2
let tpk  = 1e3
meas tran tpk find trtp at=$&tread
set settled_tp = "$&tpk"
set settled_ok  = 1
if drift > settlebound
  set settled_ok = 0
end
.endc

* ============================================================================
* hold_step.inc  sources, loads and hold window of the step benches
* ============================================================================
* The deck that includes this file defines the clock source vclk on clks, the
* differential input sources on inps and inns, the parameters edge,
* trelease and fs, the list judged of falling CLK edges that start the judged
* holds, and runs the transient before the block below.

* ============================================================================
* Supply, reference and control
* ============================================================================
.csparam trelease = {trelease}

* The tone on VDD is off unless a row sets vtone. Its crests fall on rising
* CLK edges at 50 ns + ttone + k * 200 ns, where the boosted gates are
* kicked, and with ttone = 25 ns on falling ones, where P2 rises and P1E
* falls.
.param vtone = 0  ttone = 0
vsup   vdd  0    sin({vdd} {vtone} 5meg {ttone})
vgnd   vss  0    0
vref   vcms 0    {vcm}
rvcm   vcms vcm  50
vpd    pds  0    pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rpd    pds  pd   50
rclk   clks clk  50
rinp   inps inp  50
rinn   inns inn  50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut   vdd vss inp inn vcm clk pd outp outn rdy ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Hold window, 18 to 24.5 ns
* ============================================================================
* Per judged hold: the CLK edge t0s, the input sampled there, and the highest
* and lowest signed error (held output less sampled input) over the window,
* so that a bench can remove an offset before it takes the worst magnitude.
.control
let half    = mean(v(vdd))/2
let vin     = v(inp) - v(inn)
let vout    = v(outp) - v(outn)
let valid   = 1
let holds   = $#judged
let t0s     = vector(holds)
let vsamp   = vector(holds)
let errhigh = vector(holds)
let errlow  = vector(holds)

* ---- ready ----
* Every judged hold must begin after RDY has risen.
let trdy = -1
meas tran trdy when v(rdy)=half rise=1
if trdy < 0
  echo "hold window: RDY never rose"
  let valid = 0
end
let rdy_ns = 1e9*(trdy - trelease)

let h = 0
foreach edge $judged
  let t0 = -1
  meas tran t0 when v(clk)=half fall=$edge
  if (t0 < 0) | (t0 < trdy)
    echo "hold window: CLK edge $edge does not follow RDY"
    let valid = 0
    break
  end
  let vs = 1e3
  meas tran vs find vin at=$&t0
  let herr  = vout - vs
  let tfrom = t0 + 18n
  let tto   = t0 + 24.5n
  let whigh = 1e3
  let wlow  = 1e3
  meas tran whigh max herr from=$&tfrom to=$&tto
  meas tran wlow  min herr from=$&tfrom to=$&tto
  if (abs(vs) > 10) | (abs(whigh) > 10) | (abs(wlow) > 10)
    let valid = 0
  end
  let t0s[h]     = t0
  let vsamp[h]   = vs
  let errhigh[h] = whigh
  let errlow[h]  = wlow
  let h = h + 1
end
.endc

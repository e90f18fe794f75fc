* ============================================================================
* rejection.inc  stimulus and tone measurement of the rejection benches
* ============================================================================
* The deck that includes this file drives vdd and vss against the bench
* ground 0, with the tone of amplitude tone at ftone on one of them.

* ============================================================================
* Timing
* ============================================================================
* CLK falls through 50 % at t0 = 25 ns + k * 50 ns. PD is released at tpark,
* the first hold after that is k = 0, and holds 0 to nwarm-1 are dropped.
* ctrl raises RDY at 700 ns, so the record starts with the first hold after
* it, at 725 ns. The edge parameter is the whole linear ramp, so 10 to 90 %
* takes 100 ps.
.param period = 50n  edge = 125p  tpark = 30n  nwarm = 13  nrecord = 16
.param tone   = 20m  tonebin = 4
.param tfirst = {25n + period*(ceil((tpark - 25n)/period) + nwarm)}
.param tstop  = {tfirst + (nrecord-1)*period + 24.5n}
.csparam period   = {period}
.csparam nrecord  = {nrecord}
.csparam tfirst   = {tfirst}
.csparam tstop    = {tstop}
.csparam tone     = {tone}
.csparam tonebin  = {tonebin}
.csparam vhalf    = {vdd/2}

* ---- judged level ----
* The held output must sit within the hold-error limit of the sampled level
* plus the record's mean offset. That offset is bounded by 10 mV, above the
* mean plus four sigma of the output offset over 32 mismatch seeds at tt
* (8.5 mV from a mean of +0.61 mV and a sigma of 1.97 mV, step_offset, CI
* run), so that a circuit which never holds cannot pass on its own level.
* The row offset_3sigma keeps the offset's three sigma inside the same bound.
.param holdlimit = 1.2m  offsetbound = 10m
.csparam holdlimit   = {holdlimit}
.csparam offsetbound = {offsetbound}

* ---- drift ----
* The tone repeats every four samples, so heldk[k+4] - heldk[k] is free of
* it. A drift of d per sample puts about 1.4 d into bin 4, so more than
* 60 uV over four samples (0.6 dB at the 36 dB limit) voids the run. The
* 32 mismatch runs at tt read at most 17.4 uV.
.param driftbound = 60u
.csparam driftbound = {driftbound}

* ============================================================================
* Reference and control
* ============================================================================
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
xdut   vdd vss inp inn vcm clk pd outp outn rdy ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Run and measurements
* ============================================================================
* The record is 16 samples at 20 MS/s, so the bins are 1.25 MHz apart. A
* 5 MHz tone falls in bin 4, and 45 MHz aliases to 45 - 40 = 5 MHz, also
* bin 4. Both are coherent over the 800 ns record, so no window is needed,
* and the tone, four whole periods of the record, leaves its mean. The
* offset falls in bin 0. The record is judged alone, because a tone-free
* run read only the simulator's floor at bin 4 (Ocosh design failures,
* section 31).
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(rdy)

* A 0.5 ns step limit reads rej_db 0.3 dB lower than a 0.1 ns run at tt,
* with the offset and spread within 0.01 mV, in 40 % of its time.
tran 0.5n $&tstop

* ---- held and sampled levels at each t0 ----
let bad = 0
let trdy = -1
meas tran trdy when v(rdy)=vhalf rise=1
if (trdy < 0) | (trdy > tfirst)
  echo "rejection: RDY did not rise before the record"
  let bad = bad + 1
end
let vout   = v(outp) - v(outn)
let vin    = v(inp) - v(inn)
let heldk  = vector(nrecord)
let levelk = vector(nrecord)
let k = 0
while k < nrecord
  let tsample = tfirst + k*period
  let tread   = tsample + 18n
  let sample  = 1e3
  let level   = 1e3
  meas tran sample find vout at=$&tread
  meas tran level  find vin  at=$&tsample
  if (abs(sample) > 10) | (abs(level) > 10)
    let bad = bad + 1
  end
  let heldk[k]  = sample
  let levelk[k] = level
  let k = k + 1
end
let error = heldk - levelk

* ---- held level against the sampled level ----
* The spread keeps the tone's own output, at most 0.32 mV for a circuit at
* the 36 dB limit, so it is judged against the hold-error limit as it is.
let valid = 1
if bad > 0
  echo "rejection: $&bad held or sampled levels could not be read"
  let valid = 0
end
if valid = 1
  let offset         = mean(error)
  let spread         = vecmax(abs(error - offset))
  let offset_mv      = 1e3*offset
  let held_spread_mv = 1e3*spread
  echo "offset_mv = $&offset_mv"
  echo "held_spread_mv = $&held_spread_mv"
  if abs(offset) > offsetbound
    echo "rejection: the mean held level is $&offset_mv mV from the sampled level"
    let valid = 0
  end
  if spread > holdlimit
    echo "rejection: a held sample is $&held_spread_mv mV from the sampled level less the offset"
    let valid = 0
  end
end

* ---- drift over four samples ----
if valid = 1
  let drift = 0
  let k = 0
  while k < nrecord - 4
    let step4 = abs(heldk[k+4] - heldk[k])
    if step4 > drift
      let drift = step4
    end
    let k = k + 1
  end
  let drift_uv = 1e6*drift
  echo "drift_uv = $&drift_uv"
  if drift > driftbound
    echo "rejection: the record drifts by $&drift_uv uV over four samples"
    let valid = 0
  end
end

* ---- tone at bin 4 ----
if valid = 1
  let n       = vector(nrecord)
  let re      = 2*mean(heldk*cos(2*pi*tonebin*n/nrecord))
  let im      = 2*mean(heldk*sin(2*pi*tonebin*n/nrecord))
  let toneout = sqrt(re*re + im*im)
  let rej_db  = 20*log10(tone/toneout)
  echo "rej_db = $&rej_db"
end

* ---- run time ----
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

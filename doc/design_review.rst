.. ==========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==========================================================================

Ocosh design review
===================

1. Scope
--------

The plan was reviewed before any circuit existed, by reviewers who had no
part in it and who worked concrete cases through it by hand. A second reading
of the plan added two cases (R2). Two later changes to the architecture, the
first-stage reset switch and the second-stage tail, were each reviewed the
same way by one reviewer who had no part in them (CR). The first cut of the
whole circuit was then read and run again at corners outside its own set,
which added the ff_hot corner and ten findings (R3). The repairs of R3 changed
the bias generator, the first-stage CM loop, the well ties of the mid-rail
switches and the amplifier's scale, and were reviewed once more by one
reviewer who had no part in them, with runs on a copy of the project (RV).
The circuit as built, with the ota drawn and extracted, was read once more
as a whole and run on copies, which added the R4 findings. The rows that
read every device for its ratings found the DS cases in the circuits that
no row had read before. The repairs of R4 and DS were then read by one
reviewer who had no part in them, by hand and with no simulation, which
added the CV findings, each then run on a copy. The table below keeps every finding with its
severity, the fix or the reason for none, the test or run that covers it
and the result of that run.

Results name the run that made them. "CI run" is the whole sign-off of
this revision's CI job (``.ci/run``) on a clean clone, with the ota
extracted from its layout and the other blocks on the schematic with
estimated wire loads. "signoff sim" is a single bench run of this revision,
with the ota extracted. "Schematic" is a sign-off run of
the same circuits with the ota on the schematic with estimated wire loads,
before the layout went in. "Crossing" is ``make crossings`` (Ocosh
crossings). "step, tt" is the step bench of ``signoff/ocosh.toml`` at the tt
corner, and so on.

2. Findings
-----------

The findings are listed below, most severe first within each group.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - DR-1
     - blocker
     - A CMFB that drives the first-stage sinks from a non-inverting
       capacitive sense is positive feedback through the inverting second
       stage, so the outputs latch at a rail.
     - The SC CMFB drives the second-stage PMOS loads. The first-stage
       outputs have a continuous-time CM loop of their own inside the ota.
     - cm_loop checks the sign of each CM loop at 1 kHz before it prints the
       worse margin: both loops negative at every corner, worse margin
       55.1 deg at ss_cold (CI run). cm_kick throws the output CM
       at least 0.3 V up and down: within 16.0 mV of VCM 18 ns later
       at every corner, worst at ss_hot (row cm_recovery, CI run).
   * - DR-2
     - blocker
     - With Cs_p's top plate on the ota's INP the hold loop gain is +beta A0
       and the output runs to a rail in the first hold.
     - The ota is non-inverting from INP to OUTP, and each top plate drives
       the input that inverts its own output (TPP on the ota's INN).
     - ota_ol prints the INP-to-OUTP phase at low frequency: -0.17 to -0.49 deg at
       every corner. hold_loop checks the sign before the margin: negative at
       every corner, margin 81.6 (ff_hot) to 87.1 (ss_hot) deg.
       step, tt: 0.0075 % FS (CI run).
   * - DR-3
     - blocker
     - The noise budget left out the feedback factor on kT/C, the second
       stage and the noise bandwidth of the compensation zero, so the hold
       noise at 125 C was about 310 uV against 250 uV.
     - Cc2 is 6 pF a side, sized from the per-device contributions of a
       .noise run of the hold configuration, with the first stage scaled
       with it (R3-2).
     - Row noise_estimate (hold_loop at 125 C, both supply ends): worst
       219.1 uV at ff_hot, 1.89 V (201.3 uV at best, CI run);
       over every process and both supply ends at 125 C the schematic gave
       206.8 to 224.2 uV before the layout went in, the hold-phase .noise
       from 1 MHz
       plus the sampled 2kT/(beta Cs). Row noise on the model (block
       runs at each corner at 125 C): worst 219.1 uV at ff_hot (CI run).
   * - DR-4
     - major
     - The Cc2 path's left-half-plane zero near 1.2 beta*fu leaves a slow
       closed-loop pole that carries most of the step.
     - The N-side cascode is wide and at gm/ID 21 so the zero sits near
       3 beta*fu. The model fits the loop gain and carries the zero.
     - step prints the error at 10, 14 and 18 ns: worst 1.47 % FS at
       10 ns, 0.140 % FS at 14 ns and 0.0209 % FS at 18 ns
       (ss_hot, CI run). The model's fit puts the Cc2 zero 3.93 times above
       the loop crossover at worst (ss_cold, 605 against 154 MHz, CI run),
       and model_agreement is at most 0.0064 % FS (ss_hot, CI run).
   * - DR-5
     - major
     - The boosted gate reaches 2.8 to 3.1 V above VSS at ff_cold, so a
       device on it with its body at VSS sees more than 1.95 V.
     - Every bootsw device on a boosted node sits in its own well tied to
       its source or to the boosted node, and the gate is discharged through
       a cascode gated at VDD.
     - step reads each bootsw device's own vgs, vds and vbs, so all six
       pairs follow from the device as connected, and names the worst:
       1.9437 V at ff_cold (drain to gate of XMGATE, and of XMXN, which
       shares both nodes; CI run). The
       planted fault that moves the discharge cascode's body to VSS fails
       switch_stress at every corner (faults check of the schematic sign-off
       run, 2.71 to 2.84 V).
   * - DR-6
     - major
     - At ss, -40 C and 1.71 V an nfet_01v8 passing 0.9 V is off, so the
       mid-rail switches barely conduct.
     - Top-plate, flip, reset, first-stage reset and CMFB switches are lvt
       devices with their bodies tied to their sources, sized at ss_cold.
     - step prints the top plate's distance from VCM at the P1E edge: at
       most 0.162 mV (ff_hot, row top_plate_settling, CI run). The
       crossing sweep of Ron at ss_cold and 1.71 V (Ocosh crossings, section 5): flip gate
       187 ohm, top plate 2,238 ohm, output reset 976 ohm at worst
       over their signal ranges. The output reset, now 8 um, meets its
       1 kohm target. The top-plate switch exceeds its 2 kohm target at the
       ends of its range, while top_plate_settling holds.
   * - DR-7
     - major
     - The SC CMFB had no defined charge at power-up or in AC benches.
     - cmfb takes PARK and holds its sense capacitors at VCM - VBCM while
       parked. AC benches close each CM loop at DC through 1 GH and print
       the output CM.
     - The AC benches take the output CM from settled holds of the clocked
       whole circuit (R3-8): out_cm_op 0.892 to 0.898 V at every
       corner (CI run).
       ctrl holds PARK until RUN, 10 cycles after the bias is enabled
       (R3-3). powerup prints the output CM error at the judged sample: at
       most 8.8 mV (ss_cold), with a hold error of at most 0.0140 % FS, and
       row ready_cm_error judges the first hold after RDY: at most 13.2 mV
       (ss_cold, CI run).
   * - DR-8
     - minor
     - The locked rows imply about 86 us of whole-circuit transient per CI
       run, which can exceed the 30-minute aim.
     - Rejection records are 16 held samples, benches start parked, and CI
       prints CPU seconds per simulated microsecond of every run.
     - The CI job prints CPU seconds per simulated microsecond of every
       run. With the extracted ota in every bench the whole-circuit
       transients cost about 11 times the schematic's CPU time (step at tt
       before ctrl, 400 CPU seconds extracted, 37 on the schematic), and
       each AC bench also runs 22 clocked holds of the whole circuit
       (R3-8). With ctrl the first valid hold comes 14 CLK edges after PD.
       The step bench runs at reltol 1e-4 with a 0.2 ns limit, step_offset
       and cm_kick at 0.5 ns, the settled-CM transient at 2 ns and the
       power-up and rejection transients at 0.5 ns, each checked against a
       finer run, and the rejection benches judge one record (Ocosh design
       failures, section 31). The whole CI job took 54 minutes on 8 cores
       with one job a core (CI run), within CI's 120-minute limit and over
       the 30-minute aim (pending entry ci-time).
   * - R2-1
     - major
     - The output reset cannot reset a two-stage amplifier. The first-stage
       outputs float in track, and the charge on Cc1 and Cc2 leaves about
       0.5 V between the outputs at the next hold.
     - An lvt NMOS on P1E inside the ota joins the two first-stage outputs
       in track (new ota port P1E). A mismatch row of the project's own
       judges the hold error less the settled offset.
     - step prints the differential output at the P1E falling edge: at most
       0.090 mV (ss_cold, row reset_residue, CI run). The mismatch row
       hold_error_nooffset: at most 0.0160 % FS (ff_hot sample 3, CI run) over
       8 samples at each of tt, ss_cold and ff_hot.
   * - R2-2
     - major
     - RDY can rise about 1 us before the only judged start-up sample, so a
       user who samples from RDY on gets wrong samples.
     - RDY means that every later hold meets 0.1 % FS. ctrl raises it two
       cycles after RUN, and the powerup bench judges the first full-scale
       hold that begins after it.
     - Rows ready_hold_error and ready_cm_error (powerup, both ramps, every
       corner): at most 0.0202 % FS and 13.2 mV (CI run). RDY rises 650 to
       700 ns after PD falls at 20 MHz, before the startup row's sample, and
       13.94 us after at 1 MHz (powerup at ss_hot, one signoff sim run), when
       the first hold after it is within 0.0065 % FS. Below about 10 MHz
       the startup row's sample comes before RDY and is not valid.
   * - CR-1
     - major
     - The first-stage reset switch had no resistance target. A minimum
       device with its body on VSS is 25 kohm at ss_cold and leaves 0.4 to
       0.5 V at the next hold.
     - The switch is 24 um wide with its body on XN. At 8 um it left 3.7 mV
       at ss_hot, because the second stage turns its resistance into a
       Miller capacitance on the outputs (Ocosh design failures, section 8).
     - step prints the differential output at the P1E falling edge at every
       corner: at most 0.090 mV (ss_cold, row reset_residue, CI run).
       The switch is now 96 um wide, because Cc2 at 6 pF multiplies its
       residue four times more. The output reset was widened from 5 to
       8 um for a residue of 1.57 mV at ss with low passives, -40 C
       (Ocosh design failures, section 25), which is now 0.10 mV.
   * - CR-2
     - major
     - An offset estimated at 24.5 ns, inside the judged window, hides a
       slow tail as offset, so the mismatch row can pass for the wrong
       reason.
     - The offset is the mean of the errors settled at the ends of two 300
       ns holds, of -FS/2 and +FS/2, in a bench of its own (step_offset).
       The judged window is compared against that offset.
     - step_offset prints how far the settled error moves over the last 100
       ns of each long hold: at most 1.9 uV. Row hold_error_nooffset:
       0.0160 % FS (ff_hot sample 3, CI run).
   * - CR-3
     - blocker
     - With the amplifier at 246 uV the hold noise at 125 C is about 274 uV
       against 250 uV. The amplifier share must fall to about 218 uV.
     - Fixed under R3-2.
     - Row noise_estimate: worst 219.1 uV at ff_hot, 1.89 V (CI run).
       On the schematic, before the layout went in, every process and both
       supply ends at 125 C gave 206.8 to 224.2 uV. Row noise on the
       model: worst 219.1 uV at ff_hot (CI run).
   * - CR-4
     - major
     - At ss_cold the second-stage tail sink sits on its knee (S2 at 0.11
       V), so the tail cuts the third CM loop (through Cs and the input
       pair) by only about 2.8 times.
     - The second stage was rebiased with S2 near 0.26 V at tt: XM21 keeps
       at least 127 mV past Vdsat at the five corners (S2 0.205 V at
       ss_cold, schematic operating points).
     - cm_kick: within 16.0 mV of VCM 18 ns after a kick of at least
       0.3 V at every corner, worst at ss_hot (row cm_recovery, CI run).
   * - CR-5
     - major
     - At ss_cold the headroom stack around the first-stage output does not
       close: second-stage tail, folding sources and first-stage tail are
       each below 50 mV past Vdsat, and slewing takes more.
     - Fixed in the resize: XM3 51 mV, XM3C 56 mV, XM4 91 mV, XM21 127 mV
       past Vdsat at worst over the five corners (schematic operating
       points).
     - The crossing run's headroom table (Ocosh crossings, section 4).
       hold_error at ss_cold: 0.0074 % FS.
   * - CR-6
     - minor
     - The slew budget leaves Cc2 out of the second-stage load. Each side
       slews 0.7 mA into about 3.75 pF, about 187 V/us.
     - The output reset and the first-stage reset keep the hold step to 0.3
       V per side. With Cc2 at 6 pF the first stage slews at about 140 V/us
       (0.83 mA), about 2.2 ns for 0.3 V, inside the window.
     - step's error at 10, 14 and 18 ns: worst 1.47 %, 0.140 % and
       0.0209 % FS (ss_hot, CI run).
   * - R3-1
     - blocker
     - At ff, 1.89 V, 125 C with low passives the amplifier lost its
       operating point: output CM 1.081 V, dc_gain 62.6 dB, hold-loop margin
       10.2 deg, step 2.8 % FS off. The constant-gm IBIAS rose to 41.7 uA,
       because it goes as 1/(mu R^2), and every I R level shift in the ota
       grew with it. The tail-copy diode went into triode, the tail ran at
       2.3 times its design current and pulled the first-stage outputs down,
       and the first-stage CM loop's diode load left its sense pair 39 mV,
       so the loop latched with XP and XN near 0.5 V.
     - The bias adds a threshold-referenced share to a sixth of the
       constant-gm share (IBIAS 17.2 to 24.4 uA over the corners). The
       first-stage CM sense half drains to VSS, the tail copy is cascoded
       instead of resistor-shifted, and every other drop was sized for the
       highest current.
     - Every row at ff_hot (CI run): dc_gain 75.5 dB,
       phase_margin 81.6 deg, hold_error 0.0146 % FS,
       cm_phase_margin 65.0 deg, out_cm_op 0.898 V.
   * - R3-2
     - blocker
     - The hold noise at 125 C was 267 to 316 uV against 250 uV. The
       top-plate well tie XMWT2 leaked 0.5 nA in hold at ff and its shot
       noise, integrated through the bench's 1 GH path from 1 kHz, was
       96 uV a side.
     - XMWT2 is a standard-threshold device at L 0.5 um (20 pA in hold, a
       1.8 uV droop over a hold). The estimate integrates the hold-phase
       .noise from 1 MHz, because the top plate is reset every track
       (Ocosh circuit design, section 5). The first stage was scaled 2.5
       times with Cc2 at 6 pF a side.
     - Row noise_estimate (hold_loop, 125 C, 1.71 and 1.89 V, every
       corner): worst 219.1 uV at ff_hot, 1.89 V (CI run). On the
       schematic, before the layout went in, every process and both supply
       ends at 125 C gave 206.8 to 224.2 uV. Row noise on the model:
       worst 219.1 uV at ff_hot (CI run).
   * - R3-3
     - major
     - After PD falls the output CM runs towards a rail and returns over
       about 300 ns, so the first holds after release are not valid.
     - Fixed. ctrl enables the bias with EN_BIAS and releases clkgen and
       PARK on RUN, 10 cycles later, once VBCM has settled to 0.1 mV at the
       slowest corner (459 ns after EN_BIAS at ss_hot, clocks held parked).
     - The judged holds of step, the first three after RDY, carry at most
       13.1 mV of output CM error (out_cm_err_mv, ss_cold, CI run) against
       50 mV before ctrl. Rows ready_hold_error and ready_cm_error: at most
       0.0202 % FS and 13.2 mV (CI run).
   * - R3-4
     - major
     - The output offset over mismatch was stated nowhere, and the
       offset-free row ran at tt only.
     - hold_error_nooffset runs at tt, ss_cold and ff_hot, 8 samples each,
       and step_offset prints the offset it removes.
     - hold_error_nooffset: worst 0.0160 % FS (ff_hot sample 3, CI run). Offset
       mean and standard deviation in Ocosh circuit design, section 6.
   * - R3-5
     - major
     - With low passives and 125 C the first cut had 71.3 to 71.7 dB of
       dc_gain on the schematic before extraction.
     - The bias no longer rises with low passives. The extracted ota is in
       every bench.
     - dc_gain, extracted: worst 75.5 dB at ff_hot (CI run). Crossings:
       worst 70.9 dB at ff, 1.71 V, 125 C and 71.0 dB at ss with low
       passives, 125 C.
   * - R3-6
     - minor
     - switch_stress was 1.944 V at ff_cold, 6 mV inside the rating.
     - A MOS load on P1BD takes XMDLY to 1.909 V. The maximum is now XMGATE
       drain to gate, VDD plus the 51 to 55 mV kick of P1's rising edge
       through XMXP and XMXK onto GX while the gate is still at VSS. The
       kick scales with VDD and is largest at ff_cold, so the corner value
       bounds it. A load on GX raised XMGATE's gate to source to 1.97 V,
       and a dummy on P1B gained 6 mV, so neither was kept.
     - switch_stress: 1.9437 V at ff_cold (CI run), read at reltol 1e-4;
       the earlier 1.9405 V was read 2.9 mV low at the default tolerance
       (Ocosh design failures, section 31).
       The planted fault (discharge NMOS body on the substrate) reads
       2.71 to 2.84 V and fails the row.
   * - R3-7
     - major
     - rej_vdd and rej_gnd passed on a dead circuit (PD never released).
     - No rej_db is printed unless RDY rises before the record, the
       record's mean offset is within 5 mV (the step_offset mismatch runs
       reach -4.3 mV) and every held sample is within 1.2 mV of the sampled
       level plus that offset. The tone is judged on the one record,
       because a tone-free run, once subtracted from it, read only the
       simulator's floor, and a drift of more than 60 uV between samples
       four apart voids the run (Ocosh design failures, section 31).
     - A copy with PD held high: RDY never rises, no rej_db, all four
       rejection rows not measured (signoff sim at tt, two samples each,
       one record). A copy whose input ramps 1.6 mV over the record:
       drift 421 uV over four samples, no rej_db (signoff sim at tt).
   * - R3-8
     - major
     - The AC benches took their operating point from their own picture of
       the CMFB, so out_cm_op could not fail for a CMFB fault.
     - Each AC bench first runs the clocked whole circuit for 22 holds,
       takes the output CM and CMC from the last one, closes CMC at DC from
       that, and stops when its own operating point is more than 5 mV away.
       out_cm_op is the transient's figure.
     - A copy with the refresh capacitors' VBCM plates on VSS: hold_loop at
       tt gives out_cm_v 1.532 V and out_cm_op fails, while the AC margin
       alone still read 81.0 deg. Again with 22 holds at 2 ns and ctrl
       (signoff sim at tt): out_cm_v 1.565 V, out_cm_op missed, phase
       margin 84.2 deg.
   * - R3-9
     - major
     - sfdr passed a track-and-hold that attenuates or does not hold.
     - spectrum.py prints the fundamental and fails when it is more than
       1.2 mV plus the track loss of the input network (1.57 mV at
       9.69 MHz through 1.19 kohm and 1 pF) from 0.6 V.
     - tests/test_spectrum.py: a clean record at a twentieth of full scale
       and a flat record both fail. sfdr: fundamental 0.5993 V at tt
       (0.70 mV off 0.6 V), sfdr 89.4 dBc (CI run).
   * - R3-10
     - minor
     - Bias and tail devices short of their 50 mV past Vdsat, IBIAS 27.5 uA
       at ff_cold, and well ties that made before they broke at the P1E and
       P2 edges.
     - Bias mirror widened, tail copy cascoded, IBIAS 17.2 to 24.4 uA. Each
       well's rail-side device runs on a phase that does not overlap its
       ties (P2 or P2B against P1E ties, P1 or P1B against P2 ties).
     - Every ota and bias device keeps 50 mV past Vdsat at the five corners
       (schematic operating points). The review run below measured no tie
       current above 0.1 uA at any edge. At the crossings some devices fall
       short (RV-4).
   * - RV-1
     - major
     - At ff with high passives, -40 C and 1.71 V the first hold after PD
       falls drives the output CM to 1.8 V, and when P2 falls the bottom
       plate is kicked to 1.96 V while the input switch gate is at VSS:
       switch_stress 1.960 V (XMSW gate to source), and the flip NMOS sees
       1.961 V drain to gate. The five corners pass.
     - Fixed with R3-3. Holding PARK and the clocks until the bias and VBCM
       have settled removes the excursion. The flip, top-plate and reset
       devices are not read by switch_stress, whose row covers bootsw.
     - Crossing run of step with ctrl at ff with high passives, -40 C
       (``signoff sim`` of the crossing configuration): switch_stress
       1.7612 V at 1.71 V and 1.9405 V at 1.89 V, the latter the steady
       hold stress that ff_cold also shows, both at the step bench's
       earlier tolerance (Ocosh design failures, section 31). The whole
       crossing table was then run again with ctrl and the step bench of
       that time (make crossings): 1.9435 V at 1.89 V. In the crossing run
       of this revision it reads 1.9226 V there, and device_stress, which
       reads every device, 1.9283 V (CV-1).
   * - RV-2
     - minor
     - The switch_stress margin is 9 mV at ff_cold, set by XMGATE, not the
       41 mV that the XMDLY change suggested.
     - Recorded under R3-6, with the reason that the corner bounds it.
     - switch_stress at ff_cold and the crossings.
   * - RV-3
     - minor
     - The first-stage CM sense pair is twice the width of the reference
       half, so XP and XN sit 43 to 175 mV above VREFX (0.87 to 1.02 V),
       and at ss with low passives, -40 C the CM tail source is in triode.
     - Not fixed. An equal reference half moves XP down by up to 175 mV and
       takes the same from the second-stage tail's headroom at ss_cold,
       which needs the second stage resized with it. No row fails.
     - Crossing headroom table (Ocosh crossings, section 4).
   * - RV-4
     - minor
     - At ss with low passives IBIAS reaches 26 uA, and bias XM2 keeps
       19 mV and the tail cascode XM3C 28 to 32 mV past Vdsat. At ff with
       high passives IBIAS falls to 15.7 uA.
     - Not fixed. Every row holds at these crossings.
     - Crossing runs of headroom and step.
   * - RV-5
     - minor
     - The compensation-zero print was removed with the probe inside the
       ota. From the schematic's gm of XM8 and 6 pF the zero is 2.57 to
       3.17 times the loop crossover, against 3.
     - hold_loop prints the frequency of -180 deg over the crossover
       (f180_over_ugf) instead, and step prints the error at 10 and 14 ns.
       The model carries the zero from its fit of the loop gain.
     - f180_over_ugf: 6.1 at worst (CI run). step err_14ns_pct worst
       0.140 % FS (ss_hot, CI run). The model's Cc2 zero: 3.93 times the
       crossover at worst (ss_cold, CI run).
   * - ST-1
     - major
     - With ctrl parked in the whole circuit that each AC bench keeps beside
       its own circuit, the .noise operating point failed gmin and source
       stepping at 125 C and came from a transient operating point, and
       hold_loop's noise read up to 37 % low (132.6 against 209.8 uV at tt,
       1.89 V) with an unchanged loop gain.
     - The AC benches set the whole circuit's supply and VCM to 0 V after its
       transient (Ocosh design failures, section 29).
     - hold_loop at tt reads 176.5 uV at 27 C and 209.8 and 210.8 uV at
       125 C again (signoff sim), and noise_estimate agrees with the model's
       own hold deck at every corner: 219.1 uV at ff_hot in both (CI run).
   * - R4-13
     - major
     - The CI job took 54 minutes and about 21,600 CPU seconds on 8 cores, so
       a machine with fewer cores would not finish inside CI's 120 minutes.
       Magic's extraction of the ota holds 963 finger devices against the
       schematic's 47, and every whole-circuit bench paid for them.
     - ``make layout`` merges the parallel fingers of the extraction into one
       device each (``tools/merge_fingers.py``, with its tests), and both
       configurations simulate that netlist as the ota's extracted one.
       ``.ci/run`` prints the CPU time of the whole job and of every bench.
     - Step at tt: 46 against 216 CPU seconds, hold_error 0.0075122
       against 0.0075198 % FS (signoff sim). The CI job: 1,387 s on 8
       cores and 9,232 CPU seconds (CI run; Ocosh circuit design,
       section 12).
   * - R4-1
     - major
     - switch_stress read only the bootsw devices. Its worst pair, XMGATE's
       drain to gate at ff_cold, was VDD plus a 54 mV kick from the P1
       edge, and the specification's 20 mV VDD tone took it to 1.964 V. No
       row read the other devices.
     - Own rows device_stress (every MOS device of the whole circuit, read
       from the netlist as simulated) and device_stress_tone (ff_cold with
       the tone). The bootsw kick was cut (Ocosh design failures,
       section 37). The new rows found the bias start-up nodes, CLKPD and
       clkgen's stack and phase nodes past the rails (DS-1 to DS-3).
     - device_stress 1.749 to 1.928 V over the corners, worst at ff_cold,
       and device_stress_tone 1.943 and 1.946 V at ff_cold with the crests
       on rising and falling edges (CI run).
   * - R4-2
     - major
     - cmfb_tg tied both bodies to terminal A, so in park the PMOS p+ on
       the sense plates was 0.5 to 0.88 V forward over n-wells on the
       outputs, and in operation the VCM-bodied gates were 0.3 to 0.74 V
       forward at the phase edges. The parasitic bipolars are not in the
       models.
     - Bodies on the rails, gates twice as wide, outputs held on VCM while
       parked (Ocosh design failures, section 36). Own rows
       junction_forward and junction_forward_powerup, own row
       ramp_junction_current, and the planted fault cmfb_body_on_terminal.
       The bootsw charge device got a switched well (section 38) and the
       ota's first-stage reset one too (DS-4).
     - CMFB devices at most 7 mV forward (signoff sim). junction_forward
       0.260 to 0.285 V and junction_forward_powerup 0.259 to 0.289 V over
       the corners, set by the top-plate switch, ramp_junction_current at
       most 1.80 uA (ff_hot, 10 ns ramp), and the planted fault caught
       (CI run).
   * - R4-4
     - major
     - The output offset was stated from eight seeds (sigma 2.35 mV, worst
       0.36 % FS), and the rejection benches' 5 mV offset bound was 2.1
       sigma.
     - step_offset runs 32 fixed seeds at tt (own rows
       hold_error_nooffset_tt and offset_3sigma) and 8 at ss_cold and
       ff_hot. The rejection benches' bound is the mean plus four sigma,
       rounded up to 10 mV.
     - 32 seeds at tt: mean +0.61 mV, sigma 1.97 mV, -5.30 and +6.52 mV
       at three sigma about the mean (CI run; Ocosh circuit design,
       section 6).
   * - R4-7
     - major
     - hold_loop's .noise read 132.6 instead of 209.8 uV with the whole
       circuit left powered, and the cause was not shown.
     - Each analysis of hold_loop and the model's noise run is checked
       against the settled holds (hold_loop) or its own op (model) at the
       outputs, first-stage outputs, CMC and tail through device probes,
       and prints no phase margin or noise beyond 3 mV (1 mV in the
       model). The top plates take their settled level (Ocosh design
       failures, section 34).
     - Normal runs agree within 0.4 mV (hold_loop at tt) and 0.0005 mV
       (model at tt). A copy whose .noise was forced to the transient
       operating point read 609 to 721 mV off, 47 to 64 uV of plain
       noise, and printed no estimate (Ocosh circuit design, section 5).
   * - DS-1
     - major
     - Bias start-up nodes ST and SQ fell 0.47 V and N1 0.29 V below VSS
       when PD fell, so devices across them saw up to 2.29 V and drain
       junctions were forward biased.
     - Follower onto N1, pull-ups switched at their supply end, slow
       release of the bias (Ocosh design failures, section 32).
     - No bias device sets device_stress at any corner (step and powerup,
       signoff sim).
   * - DS-2
     - minor
     - CLKPD fell 0.2 V below VSS at the clock edges behind a minimum
       inverter.
     - 4 and 8 um inverter (Ocosh design failures, section 33).
     - CLKPD within 21 mV of VSS at ff_cold (step deck run again).
   * - DS-3
     - major
     - clkgen's stack nodes and P2B rose up to 51 mV above VDD at the fast
       edges of ff_cold, 1.955 V with the VDD tone.
     - clkgen reworked at its stack and phase nodes (Ocosh design
       failures, section 40).
     - device_stress_tone 1.946 V at ff_cold (CI run).
   * - DS-4
     - major
     - The ota's first-stage reset had its isolated p-well on XN, whose
       junction on XP was 0.33 V forward while the first stage slewed at
       ss_cold.
     - Switched well WR1 (Ocosh design failures, section 39).
     - Worst junction inside the ota 0.064 V (step deck run again at
       ss_cold); ota.toml SIGNOFF PASS with the new devices (signoff run).
   * - DS-5
     - minor
     - With the outputs held on VCM while parked, VCM supplies about 80 uA
       at ss_cold and up to 1 mA for about 50 ns while the bias starts,
       because the second stage is not balanced while CMC sits on VBCM.
     - Not fixed. It lasts only while parked, before RDY, and is stated in
       the design notes (Ocosh circuit design, section 4).
     - powerup at ss_cold and ff_hot (signoff sim).
   * - DS-6
     - minor
     - The datasheet claimed the 1.95 V rating for ctrl's standard cells too,
       and did not say that PD must be high while VDD ramps.
     - Narrowed and added (Ocosh datasheet, sections 1, 2 and 7.2).
     - None; documents only.
   * - CV-1
     - major
     - The crossing runs predate every repair of R4 and DS, the datasheet
       still said that every row holds at every crossing, and the new
       stress and junction figures were in no crossing table, while
       device_stress_tone and junction_forward have 7 and 14 mV of margin
       at the corners.
     - The crossing tables carry device_stress_v and junction_forward_v,
       and ``make crossings`` was run again on this revision.
     - make crossings of this revision: 37 runs with no missed row. The
       device stress reads at most 1.946 V (ff, high passives, -40 C, tone
       on falling edges) and the forward junction bias at most 0.297 V
       (ff, high passives, 125 C), against 1.95 and 0.3 V (Ocosh crossings).
   * - CV-2
     - minor
     - The tone row put its crests on rising CLK edges only, so kicks at the
       falling edge (P2 rising, P1E falling) met the tone at about +14 mV
       instead of +20 mV.
     - device_stress_tone also runs with the tone delayed 25 ns, its crests
       on falling CLK edges.
     - device_stress_tone 1.943 V with the crests on rising edges and
       1.946 V on falling ones at ff_cold (CI run).
   * - CV-3
     - major
     - PD asserted while the circuit runs is simulated by no bench. From
       CLKPD, P1E and PARK switch two gates before P2 and P2B, so the well
       ties overlap their rail-side devices for one gate delay, and the
       power-down edges kick clkgen's CLK NAND stack node and the bias
       resistor node.
     - A MOS load on CN, a slow pull-down of the bias's N1 and a slow
       rise of CLKPD (Ocosh design failures, section 42). The overlap of
       one gate delay is left, because every junction stays reverse biased
       through it. No bench of the sign-off raises PD while the circuit
       runs.
     - A copy of the step deck with PD raised at 787 ns, at ff_cold, run
       again outside signoff, whose settings it lacked: before, device_stress
       2.004 V (clkgen XMCN1 drain to source, CN below VSS) and 1.989 V with
       the tone on falling edges, and junction_forward 0.296 V (bias XM2
       body to source, RS below VSS); after, 1.939 to 1.948 V over the plain
       and both tone runs and 0.277 V.
   * - CV-4
     - minor
     - The powerup bench runs at ngspice's default reltol with a 0.5 ns
       step, so the peaks that junction_forward_powerup reads might move
       with the tolerance.
     - Not changed. The default settings read higher, so the row errs on
       the safe side.
     - junction_forward_powerup on the 10 ns ramp at reltol 1e-4 and 0.1 ns
       read 0.2598 V at ss_cold and 0.2806 V at tt, against 0.2617 and
       0.2869 V in the CI run (powerup, signoff sim on a copy).

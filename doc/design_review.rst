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
same way by one reviewer who had no part in them (CR). The table below keeps
every finding with its severity, the fix or the reason for none, the test or
run that covers it and the result of that run on the schematic.

Results name the run that made them. "step, tt" is the step bench of
``signoff/ocosh.toml`` at the tt corner, and so on. Every result is from the
schematic, with wire loads estimated; nothing is extracted yet.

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
       worse margin: both loops negative at every corner, worse margin 57.1
       deg (tt) to 59.4 deg (ss_cold). cm_kick starts the output CM 0.3 V
       from VCM: thrown 0.32 to 0.34 V up and down, the output CM is within
       6.1 mV of VCM 18 ns later at every corner (row cm_recovery).
   * - DR-2
     - blocker
     - With Cs_p's top plate on the ota's INP the hold loop gain is +beta A0
       and the output runs to a rail in the first hold.
     - The ota is non-inverting from INP to OUTP, and each top plate drives
       the input that inverts its own output (TPP on the ota's INN).
     - ota_ol prints the INP-to-OUTP phase at low frequency: -0.27 to -0.49
       deg at every corner. hold_loop checks the sign before the margin:
       negative at every corner, margin 80.5 deg (ff_cold) to 85.9 deg
       (ss_cold). step, tt: 0.0058 % FS.
   * - DR-3
     - blocker
     - The noise budget left out the feedback factor on kT/C, the second
       stage and the noise bandwidth of the compensation zero, so the hold
       noise at 125 C was about 310 uV against 250 uV.
     - Cc2 is 2 pF, sized from a .noise run of the hold configuration, with
       gm1 scaled to keep beta*fu.
     - The model's noise row is not built yet, so the row is pending. The
       hold_loop bench ends with a .noise run of the hold configuration,
       which gives 246 uV rms at ss_hot (125 C) for the amplifier, switches
       and bias. With the sampled 121 uV that is about 274 uV, still over
       the limit (see CR-3).
   * - DR-4
     - major
     - The Cc2 path's left-half-plane zero near 1.2 beta*fu leaves a slow
       closed-loop pole that carries most of the step.
     - The N-side cascode runs at 10 mS so the zero sits above 3 beta*fu.
       The model will carry the zero.
     - hold_loop prints fz over the loop crossover (from the operating
       point's gm, not from a pole-zero run): 3.20 (ff_cold) to 4.03
       (ss_cold). step prints the error at 10, 14 and 18 ns: worst 1.19 % FS
       at 10 ns and 0.039 % FS at 14 ns (ss_cold), 0.0068 % FS at 18 ns
       (ss_hot). model_agreement is pending with the model.
   * - DR-5
     - major
     - The boosted gate reaches 2.8 to 3.1 V above VSS at ff_cold, so a
       device on it with its body at VSS sees more than 1.95 V.
     - Every bootsw device on a boosted node sits in its own well tied to
       its source or to the boosted node, and the gate is discharged through
       a cascode gated at VDD.
     - step prints stress_v over all six pairs of every bootsw device and
       names the worst: 1.944 V at ff_cold, set by the delayed discharge
       device XMDLY from drain to gate, 6 mV inside the rating. The planted
       fault is not written yet and stands in the pending list.
   * - DR-6
     - major
     - At ss, -40 C and 1.71 V an nfet_01v8 passing 0.9 V is off, so the
       mid-rail switches barely conduct.
     - Top-plate, flip, reset, first-stage reset and CMFB switches are lvt
       devices with their bodies tied to their sources, sized at ss_cold.
     - step prints the top plate's distance from VCM at the P1E edge: at
       most 0.204 mV (row top_plate_settling). The crossing sweep of Ron at
       ss_cold is not run yet and stands in the pending list.
   * - DR-7
     - major
     - The SC CMFB had no defined charge at power-up or in AC benches.
     - cmfb takes PARK and holds its sense capacitors at VCM - VBCM while
       parked. AC benches close each CM loop at DC through 1 GH and print
       the output CM.
     - ota_ol, hold_loop and cm_loop print out_cm_v: 0.894 to 0.899 V at
       every corner (row out_cm_op). powerup prints the output CM error: at
       most 5.2 mV at the judged sample, whose hold error is at most 0.0086
       % FS. A step run at ss_hot with twice the warm-up (holds 12 to 14,
       run once outside CI) gave 0.0101 % FS against 0.0088 % FS, within
       0.01 % FS. PARK falls with PD while the amplifier bias is still
       settling, so PARK must outlast it (Ocosh design failures, section 7).
       The power-up sequencer will provide that and is not built yet.
   * - DR-8
     - minor
     - The locked rows imply about 86 us of whole-circuit transient per CI
       run, which can exceed the 30-minute aim.
     - Rejection records are 16 held samples, benches start parked, and CI
       prints CPU seconds per simulated microsecond of every run.
     - The CI run's timing table: the sign-off took 224 s of wall time on 8
       cores and 1590 CPU seconds, at 13 to 15 CPU seconds per simulated
       microsecond for powerup and the rejection benches, 21 for sfdr and 53
       to 60 for step, step_offset and cm_kick.
   * - R2-1
     - major
     - The output reset cannot reset a two-stage amplifier. The first-stage
       outputs float in track, and the charge on Cc1 and Cc2 leaves about
       0.5 V between the outputs at the next hold.
     - An lvt NMOS on P1E inside the ota joins the two first-stage outputs
       in track (new ota port P1E). A mismatch row of the project's own
       judges the hold error less the settled offset.
     - step prints the differential output at the P1E falling edge: at most
       0.072 mV (ss_hot, row reset_residue). The mismatch row
       hold_error_nooffset: at most 0.0065 % FS over 8 samples at tt, with
       offsets from -3.5 to +3.8 mV.
   * - R2-2
     - major
     - RDY can rise about 1 us before the only judged start-up sample, so a
       user who samples from RDY on gets wrong samples.
     - RDY is to mean that every later hold meets 0.1 % FS, and the powerup
       bench is to judge the first full-scale sample after RDY.
     - ctrl is not built yet. The rule stands in its pending entry.
   * - CR-1
     - major
     - The first-stage reset switch had no resistance target. A minimum
       device with its body on VSS is 25 kohm at ss_cold and leaves 0.4 to
       0.5 V at the next hold.
     - The switch is 24 um wide with its body on XN. At 8 um it left 3.7 mV
       at ss_hot, because the second stage turns its resistance into a
       Miller capacitance on the outputs (Ocosh design failures, section 8).
     - step prints the differential output at the P1E falling edge at every
       corner: at most 0.072 mV (ss_hot, row reset_residue).
   * - CR-2
     - major
     - An offset estimated at 24.5 ns, inside the judged window, hides a
       slow tail as offset, so the mismatch row can pass for the wrong
       reason.
     - The offset is the mean of the errors settled at the ends of two 300
       ns holds, of -FS/2 and +FS/2, in a bench of its own (step_offset).
       The judged window is compared against that offset.
     - step_offset prints how far the settled error moves over the last 100
       ns of each long hold: at most 0.17 uV over 8 samples at tt. Row
       hold_error_nooffset: 0.0065 % FS.
   * - CR-3
     - blocker
     - With the amplifier at 246 uV the hold noise at 125 C is about 274 uV
       against 250 uV. The amplifier share must fall to about 218 uV.
     - Not fixed in this cut. The noise row is pending with its estimate.
     - hold_loop prints noise_hold_uv at every corner (246 uV at ss_hot).
       The model's noise row is pending.
   * - CR-4
     - major
     - At ss_cold the second-stage tail sink sits on its knee (S2 at 0.11
       V), so the tail cuts the third CM loop (through Cs and the input
       pair) by only about 2.8 times.
     - Not fixed in this cut. The loop was measured instead.
     - cm_kick at ss_cold: thrown 0.32 to 0.34 V up and down, the output CM
       is within 6.1 mV of VCM 18 ns later at every corner (row
       cm_recovery).
   * - CR-5
     - major
     - At ss_cold the headroom stack around the first-stage output does not
       close: second-stage tail, folding sources and first-stage tail are
       each below 50 mV past Vdsat, and slewing takes more.
     - Not fixed in this cut.
     - The crossing run that prints VDS - Vdsat of every ota device is not
       run yet and stands in the pending list. hold_error at ss_cold: 0.0056
       % FS from 18 to 24.5 ns, with 1.19 % FS left at 10 ns.
   * - CR-6
     - minor
     - The slew budget leaves Cc2 out of the second-stage load. Each side
       slews 0.7 mA into about 3.75 pF, about 187 V/us.
     - The output reset and the first-stage reset keep the hold step to 0.3
       V per side, which slews in about 1.6 ns.
     - step's error at 10 ns: worst 1.19 % FS at 10 ns and 0.039 % FS at 14
       ns (ss_cold), 0.0068 % FS at 18 ns (ss_hot).

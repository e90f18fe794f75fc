.. ==========================================================================
.. failures.rst  design failures met and how they were mended
.. ==========================================================================

Ocosh design failures
=====================

Each entry gives the failing case, its cause and the fix. Entries are kept
after the fix, so a later change that brings a failure back can be traced.

1. Replica devices off by 13 to 15 %
-------------------------------------

Bias replicas sized in stand-alone runs did not track their main devices in
the whole circuit. The stand-alone runs did not set ``ngbehavior=hsa``, under
which ngspice bins a multi-finger device by its finger width, so a replica of
another finger width took another model bin. Every replica now has the
finger width of the device that it copies, and scratch runs use the same
``.spiceinit`` as the benches.

2. Amplifier output at a rail at ss_hot
---------------------------------------

The folding-source bias diode had its drain set by a 1 V drop on a poly
resistor, which put the diode in triode at ss_hot. The folding current rose
to 0.91 mA, the first-stage outputs fell to 0 V and both outputs ran to a
rail. Every such drop is now held to 0.3 to 0.4 V.

3. A third, positive common-mode loop in hold
---------------------------------------------

In hold the output common mode returns through the flipped Cs to the input
pair, and the first-stage tail's output conductance carries it on to the
first-stage outputs, which the common-source second stage inverts back to the
output. With either designed CM loop cut, this path alone had a loop gain
above one (the cut loops read -24.7 and -6.2 at 1 kHz, that is positive), and
in transient the holds latched with the input pair off. A cascoded first-stage
tail (15 times less conductance) was not enough. The second stage now has a
tail of its own, so it has no common-mode gain from the first-stage outputs.
CMC drives every second-stage load, and VBCM comes from a replica of the
second-stage tail and load.

4. First-stage CM loop with 22 degrees of margin
------------------------------------------------

With the first-stage CM loop driving every first-stage sink, the pole of its
own output node (about 80 MHz) sat near the crossover. The loop now drives a
quarter of the sinks through a mirror of ratio 1.9, for 57 to 59 degrees.

5. Bias stuck at zero current at ss_cold
----------------------------------------

The start-up device pulled the mirror gate towards an internal node whose
stack cannot conduct at 1.71 V with a PMOS threshold of about 1.2 V, so the
generator stayed in its zero-current state. The start-up device now pulls the
mirror gate to VSS.

6. Bias current 33 % low at ss_cold
-----------------------------------

IBIAS was 13.4 uA at ss_cold. The resistor was re-centred to 4.8 kohm and the
amplifier's IBIAS diode widened, so that its branches run at their design
currents with 23.5 uA.

7. Output common mode off by up to 0.7 V after release
------------------------------------------------------

PARK fell together with PD while the amplifier's bias levels were still
settling. The bias generator starts about 15 ns after PD falls, and the
ota's internal levels then take about 100 ns more, because 20 uA charges the
gates of the large folding and tail devices. The sense capacitors were thus
parked against a wrong VBCM, and the output common mode came up 0.7 V low.
The refresh capacitors were raised from 0.15 to 0.45 pF against the 0.3 pF
sense capacitors, which leaves 40 % of a common-mode error after each cycle.
The step bench's judged holds, six to eight cycles after release, still show
15 to 68 mV, while a CM error thrown at the eleventh hold is gone to within
6 mV in 18 ns at every corner (cm_kick bench). PARK must outlast the bias
settling, which the power-up sequencer will provide by holding clkgen parked
for eight cycles after the bias is enabled.

8. Reset residue of 3.7 mV at ss_hot
------------------------------------

With the first-stage reset 8 um wide, the outputs were still 3.7 mV apart
when P1E fell at ss_hot (reset_residue row). The second stage turns the
first-stage reset's resistance R into a Miller capacitance of about
gm2 R Cc2 on the outputs, so the two resets together decayed with a time
constant near 4.6 ns instead of the 1 ns of their RC. The first-stage reset
is now 24 um wide, which leaves less than 0.2 mV at every corner.

9. Input switch overstressed at ff_cold
---------------------------------------

At the start of track the gate-drive PMOS of bootsw turned on fast and drew
the gate charge through the boost capacitor, which dragged the top plate, the
gate-drive node and the bottom plate below VSS by more than the 60 mV that the
rating leaves at 1.89 V. The device that turns the gate-drive PMOS on is now
weak (L = 0.5 um), the gate discharge waits for a delayed copy of P1B, and a
clamp holds the bottom plate at VSS until the gate is up.

10. Delay nodes kicked beyond the rails
---------------------------------------

Long-L inverter chains in clkgen and in the bootsw discharge delay were kicked
0.15 to 0.17 V beyond the rails by their own gate-drain capacitance, which
counts as stress on the next device. The delays are now minimum-length
inverters into MOS capacitors, with the stacked inputs ordered so that no
inner node floats when the late input switches.

11. Transient solver stalled on the p-well diode
------------------------------------------------

The kit's p-well to deep n-well diode, given its area in um2, has a series
resistance near 1e-11 ohm, which stalled the transient solver at ss_cold. It
is left off the isolated p-wells, whose reverse-biased junctions load their
nets with about 20 fF. The n-well diodes are kept.

12. Operating point lost at ff and 125 C
----------------------------------------

At ff, 1.89 V, 125 C with low passives the output CM sat at 1.081 V and the
hold loop had 10 degrees of margin. The constant-gm IBIAS rose to 41.7 uA,
and every I R level shift in the ota grew with it. A 0.56 V drop on the
tail-copy resistor put that diode in triode, so the tail ran at 2.3 times its
design current and pulled XP and XN down. The first-stage CM loop's diode
load then needed 1.12 V of Vgs, which left its sense pair 39 mV, and the loop
latched with XP near 0.5 V. The sense half now drains to VSS, the tail copy
is cascoded, the other drops were sized for the highest current, and the
bias sums a threshold share with the constant-gm share (17 to 25 uA over the
corners).

13. Top-plate well tie counted as noise
---------------------------------------

The well tie XMWT2 of each top plate, an lvt device, leaked 0.55 nA with
0.9 V across it in hold at ff and 125 C. Its shot noise through the bench's
1 GH top-plate path, integrated from 1 kHz, gave 96 to 101 uV a side. XMWT2
is now a standard-threshold device at L = 0.5 um (20 pA), and the noise
estimate starts at 1 MHz because the plate is reset every track.

14. Threshold reference stuck at zero current
---------------------------------------------

The first threshold reference had a PMOS diode stack that did not fit in
1.71 V at ss_cold. With an lvt mirror and follower it fitted, but a start-up
that held the mirror gate low left it stuck, and a trickle start took 150 ns
and relaxed. A kicker on the Vgs node, cleared by that node through a weak
detector, now starts it in about 40 ns.

15. First-stage CM loop at 39 degrees
-------------------------------------

Widening the CM sinks at L = 2 um moved the CMFS pole in with their gate
capacitance, and the first-stage CM loop fell to 39 degrees at ss_cold. The
CM sinks and their diode are now at L = 1 um.

16. Tail stack split with temperature
-------------------------------------

The tail node TB moved with temperature, so hot corners squeezed the tail
XM3 and cold corners the cascode XM3C. A denser cascode-bias diode (XMB20)
and a shorter XRB7 make TB rise with temperature and keep both devices
50 mV past Vdsat at the five corners.

17. Internal levels too slow at 20 uA
-------------------------------------

With the first stage scaled 2.5 times, 20 uA bias branches took about 250 ns
to charge the large gates after PD fell, which left up to 245 mV of output CM
error and 0.38 % FS of hold error at ss_cold. The branches run at 34 uA.

18. Top plates moved before the switch opened
---------------------------------------------

The 96 um first-stage reset slowed the P1E edge, and the top plates moved
0.47 to 0.75 mV before the top-plate switches opened (limit 0.3 mV). The
P1E driver in clkgen is twice as strong.

19. Discharge delay node above VDD
----------------------------------

The edge of P1BN kicked the delayed discharge gate P1BD 58 mV above VDD,
which set the switch stress at ff_cold. A MOS load on P1BD (XMDCN) removes
the kick.

20. Kick of cm_kick below 0.3 V
-------------------------------

With 6 pF of Cc2 on each output, the bench's 0.5 pF kick capacitors moved
the output CM only 0.27 to 0.32 V, and the bench refused the run, so
cm_recovery was not measured at four corners. The kick capacitors are now
0.7 pF.

21. Layout slips found by DRC and LVS
-------------------------------------

The first layouts of the ota failed as listed below. Each was mended in the
script.

- The input pair's body is TAIL, not VSS. It now sits in an isolated p-well
  with its tap on TAIL.
- SP, SN and VBN2 were shorted because a row height left out the lift of an
  isolated well, so gate tracks ran over the sinks. The row height includes
  it now.
- li.5: li strips clipped to the diffusion left less than 0.08 um past the
  licons. They are no longer clipped.
- m3.6: spine stubs with one connection were below the minimum metal-3
  area. Every spine is at least 0.8 um long.
- INP and INN were shorted where interdigitated gates crossed on a shared
  track level. Partners that cross take neighbouring levels.
- Unequal finger counts in one diffusion gave the CM sense devices wrong
  widths. The finger count comes from the pattern, and the script stops if
  finger widths differ.
- nwell.7: the reset's deep n-well was under 4.5 um from the load row's
  n-well. The next row is placed clear of it.

22. Transient inside the AC benches
-----------------------------------

The whole-circuit transient that sets the AC benches' operating point
stopped with "timestep too small" at the PD edge when it started from the
operating point of the combined netlist. It now starts from zero with VDD up
and PD high (uic). Its save list also carried over to the AC analyses, which
then lost their vectors, so the list is deleted after the transient.

23. cm_loop without the schematic core
--------------------------------------

cm_loop breaks the first-stage CM loop on a copy of ota_core and ota_cm1.
With the ota extracted, those subcircuits were no longer in the netlist and
the run stopped on an unknown subcircuit. The deck includes the ota's
schematic file, so the first-stage CM loop is judged on the schematic core
while the output CM loop uses the extracted ota.

24. Extracted ota eight times slower
------------------------------------

Magic's extraction gives one transistor per finger, 963 in the ota, so the
whole-circuit transients ran about 8 times slower than on the schematic (step
at tt, 302 against 37 CPU seconds) and the sign-off overran its time.
step_offset and cm_kick now run with a 100 ps step limit, which moved the
offset-free error by less than 1e-4 % FS and cut their time 4.4 times.

Fewer, wider fingers on the DC-biased devices were also tried (628
transistors, step 39 % faster). The wider folding sources and PMOS cascodes
took 5 degrees from the first-stage CM loop at ss_cold (55.1 to 50.1) and
2.8 degrees at tt, so the change was not kept.

The AC benches were the largest share left, because each runs 20 clocked
holds of the whole circuit beside its own circuit before its analyses. That
transient, the power-up transient and the rejection transients now run with
a 0.5 ns step limit instead of 0.1 ns. Against 0.1 ns runs at tt (single
runs of each deck with the extracted ota) the settled output CM moved by 0.03 mV, the power-up hold error by 2e-4 % FS and rej_db
by 0.3 dB, and each took 35 to 40 % of its former time. Solving both
circuits of an AC bench apart, with an ``.if`` on a stage parameter, failed
at load, because ngspice then evaluates the kit's parameter files in order
and the resistor models use parameters that a later file defines. The KLU
solver took 22 % less time on the step bench but stopped on a too small
timestep at the start of hold_loop's transient (node ocm of its 1 GH
closure), so the sparse solver is kept.

25. Reset residue of 1.57 mV at a crossing
------------------------------------------

At ss with low passives, -40 C, 1.71 V the outputs were still 1.57 mV apart
when P1E fell (row reset_residue, limit 1.2 mV), against at most 0.77 mV at
the five corners. The residue was not a slow tail of the previous hold alone.
At the start of track the bottom plates swing from the outputs to the new
input and kick the top plates about 0.7 V apart, and the amplifier carries
that kick onto the outputs, which were driven back to about 140 mV apart 8 ns
into the track. They then decayed with the output reset's resistance against
the Miller load of the second stage, with a time constant of 3.1 ns, and the
16 ns left was not enough. The residue also grew over the judged holds (0.42,
1.21 and 1.57 mV) as the track common mode rose from 0.81 to 0.86 V and
weakened the reset's NMOS. The time constant went as 0.33 ns + 13.7 ns um / W
over the widths tried (3.1 ns at 5 um, 2.0 ns at 8 um, 1.7 ns at 10 um).

The output reset is now 8 um wide in both devices, and the first-stage reset
in the ota is unchanged. With the extracted ota, the residue at the crossing
fell from 1.57 mV (make crossings, and the same step deck rerun with more
vectors saved) to 0.10 mV (``signoff sim crossings/crossings.toml step
--corner ss_lowrc --at temp=-40``). At ss_cold it fell from 0.64 to 0.057 mV
and at ss_hot from 0.77 to 0.068 mV (``signoff sim signoff/ocosh.toml step``
at each corner). At the five corners the hold error is 0.0074 to 0.0208 % FS,
the top-plate settling 0.0345 to 0.171 mV and the switch stress 1.762 to
1.941 V, each within 1 % of its earlier figure where one is recorded. The
reset's worst resistance at ss_cold over 0.6 to 1.2 V is 976 ohm (ron bench),
against 1,560 ohm before.

26. Crossing table mixing in the noise row's runs
-------------------------------------------------

The crossing table read every log in a bench's run folder and kept the last
figure of each name. hold_loop also runs at the noise_estimate row's own
conditions (125 C at both supply ends), and those logs sort after the
crossing's own, so the table's hold_loop figures at the cold crossings came
from the 125 C runs (phase margin 87.5 deg at slow_cold against 86.7 deg at
its own -40 C). crossings.py now takes the figures from the crossing's own
run, the one with the fewest conditions in its folder name, and the table
was rewritten from the same runs (make crossings, extracted ota). The rows
judged at the 125 C runs are still listed in the table of rows.

27. Model run voided by a ringing loop
--------------------------------------

With Cc2 drawn at a quarter (the planted fault), the model exited without
figures at tt and 125 C, so the noise row could not be judged. The loop
gain's fit at that size has only a complex pair of zeros in the right half
plane, and the printed Cc2 zero, taken as the lowest real zero in the left
half plane, was not a number, which the model refuses. The Cc2 zero is now
printed only when the fit has one, and the run gives 329.5 uV of noise
against the 250 uV limit, so the fault fails the noise row as it must.

28. Step bench twice as long with the sequencer
-----------------------------------------------

With ctrl in the whole circuit the first valid hold comes 14 rising CLK
edges after PD falls, so the step bench's judged holds moved from 325 to
425 ns to 725 to 825 ns, and its run at tt took 1,172 CPU seconds at the
20 ps step limit (one run of ``signoff sim``, beside other runs). A 100 ps
limit took 274 seconds and gave the hold error within 1.4e-6 % FS at tt and
1.4e-4 % FS at ff_cold, but read the switch stress 5.2 mV low at tt and
0.6 mV low at ff_cold, where the row has 9.5 mV of margin. The step bench
keeps 20 ps for the stress, and only the model's comparison step, which
reads the hold error alone, runs at 100 ps.

29. Hold noise read low beside the parked sequencer
---------------------------------------------------

Each AC bench runs the clocked whole circuit for its settled output CM and
keeps it in the deck for its own analyses. Once ctrl was in the whole
circuit, hold_loop's .noise at tt, 125 C and 1.89 V fell from 209.8 to
132.6 uV, while the loop gain, its crossover and the phase margin agreed to
five digits. The per-device list showed the same devices with contributions
up to 2.7 times smaller, and the separate circuit's own devices contributed
nothing. The log showed why: the operating point of the .noise runs failed
gmin and source stepping with ctrl parked in the separate circuit, and
came from a transient operating point instead, which left the
noise analysis with a different solution.
The model's own hold deck, which has no such circuit, gave 210.2 uV. With
the whole circuit's supply and VCM set to 0 V after its transient, gmin
stepping alone finds the operating point and hold_loop reads 209.8 uV again,
so the AC benches now do that.

30. Noise spectrum written from a plot that was not there
---------------------------------------------------------

hold_loop first wrote its noise density from the plot named noise1. In the
runs whose operating point fell back to a transient one (section 29) no such
vector existed, ngspice reported an error, and the run was void, so
phase_margin, noise_estimate and out_cm_op were not measured at tt. The deck
now writes the spectrum from the plot made just before the integrated one
and returns to that plot, which holds in both cases (hold_loop at tt, all
three conditions, signoff sim).

31. Switch stress read low at the default tolerance, and CI over its limit
--------------------------------------------------------------------------

An earlier CI job with the sequencer took 129 minutes on 8 cores, over
CI's 120-minute limit, and a later one with 16 jobs did not finish within
it. Most of it was the step bench at its 20 ps step limit (about 900 CPU
seconds a run, rerun at every corner by the planted bootsw fault, and as a
100 ps copy by the model's comparison) and the long parked start of every
whole-circuit bench. Runs of the step deck at ff_cold, with the ota
extracted and the other blocks on the schematic, showed that the
stress peaks within 1 ns of every P1 and P2 edge once the clocks run, the
same at each edge, and that at ngspice's default reltol of 1e-3 its reading
moved between 1.9381 and 1.9442 V with the step limit alone (20 ps, 50 ps,
0.1 and 0.5 ns). The tolerance, not the step, set it, and the 20 ps run of
the CI read 1.9405 V, 2.9 mV below the 1.9435 V of 20 ps at reltol 1e-4.
With reltol 1e-4 the readings agree within 0.3 mV from 20 ps to 0.5 ns
(1.9434 to 1.9437 V). The step bench now runs at reltol 1e-4 with a 0.2 ns
limit, in a fifth of the Newton iterations, and the stress reads 1.9437 V
at ff_cold against the 1.95 V limit. The model's comparison runs the step
bench as it is.

The other benches were compared run by run between the CI runs before and
after the change, with the ota extracted. step_offset and cm_kick moved from 100 ps to 0.5 ns
(hold_err_nooffset within 1e-3 % FS and the offset within 6 uV over the 24
mismatch runs, cm_err_mv within 0.06 mV). The settled-CM transient of the
AC benches runs 22 holds at a 2 ns limit in place of 28 at 0.5 ns (settled
CM within 0.08 mV, phase margin within 0.01 degree, noise estimate within
0.02 uV over the 15 hold_loop runs). The rejection benches judge one
record, because the tone-free second run read only the simulator's floor
at the tone's bin (0.2 and 0.5 uV at 5 MHz on VDD and ground, sample 1 at
tt, with a drift below 0.1 uV per sample), where one record read 65.3 and
76.8 dB and the two read 65.4 and 78.3 dB. Readings above about 75 dB are
set by that floor. A drift along the record would reach the tone's bin, so
each run is void if any two samples four apart, which the tone leaves
alone, differ by more than 60 uV (at most 17.4 uV over the 32 runs at tt,
0.6 dB at the 36 dB limit). The single-run comparisons were made
with the ngspice settings that signoff gives its runs (the HSPICE
compatibility mode among them). Runs of the same decks without those
settings drew other mismatch samples and are not cited. With one job a
core the CI job took 54 minutes (3245 s), still over the 30-minute aim
(pending entry ci-time).

32. Bias start-up nodes pulled below VSS at the release
--------------------------------------------------------

The device_stress row, which reads every device of the whole circuit, found
the bias start-up nodes ST and SQ 0.47 V below VSS and the mirror's diode
node N1 0.29 V below it shortly after PD fell (step at tt, ota extracted),
so a device across them saw VDD plus the dip, 2.29 V at tt and 2.21 V at
ff_cold, and drain junctions on those nodes were forward biased. The weak
pull-ups of ST and SQ were L = 8 um PMOS gated on PD. When PD fell in
0.7 ns their channels formed and drew their charge out of ST and SQ while
the PD pull-downs let go. The kicker then pulled the mirror gate down fast,
and the channel of the large mirror PMOS formed with 40 % of its charge
taken from N1, which only the NMOS diode holds and which can only sink.
Three changes were tried in turn, each with step at ff_cold and powerup at
one corner (signoff sim). A slow release of PD alone (a weak pull-down on
BIASPD) and a follower from VDD that lifts N1 in place of the kicker cured
N1 (-4 mV) but left ST and SQ at -0.25 V. Pull-ups split into a minimum
switch and an always-on long device, with small MOS loads on ST and SQ,
left -0.11 to -0.32 V, and a long pull-down device on BIASPD kicked BIASPD
itself 0.26 V above VDD when EN_BIAS rose. The fix that holds has the
pull-ups switched at their supply end with L = 2 um, so their channel forms
while the pull-downs still hold ST and SQ, 18 fF MOS loads on ST and SQ, the
follower on N1, and the slow release made by a minimum switch above an
always-on long device. device_stress at ff_cold then names the input
switch's known 1.944 V and no bias device (step, signoff sim).

33. Phase power-down line kicked below VSS
-------------------------------------------

CLKPD, the inverse of RUN that powers clkgen down, fell 0.2 V below VSS at
the clock edges (step at tt), because the channel of clkgen's 12 um PMOS on
that line couples the swing of its source and drain, and a minimum inverter
held it. The inverter is now 4 um and 8 um wide, and CLKPD stays within
21 mV of VSS at ff_cold.

34. hold_loop judged about another input common mode
-----------------------------------------------------

The operating-point check of hold_loop first read the tail 10.3 mV above its
level in the settled holds of the whole circuit (tt), with the outputs,
first-stage outputs and CMC within 0.1 mV. The bench held the top plates on
VCM through 1 GH, while in every real hold the charge of the top-plate
switch leaves them about 10 mV lower. They now take their settled level, and
every analysis agrees with the settled holds within 0.4 mV (hold_loop at tt,
27 and 125 C). Phase margin and noise estimate moved by less than 0.02 deg
and 0.1 uV.

35. Layout fault stopped at its build
-------------------------------------

Once ``make layout`` extracted and merged the ota, the planted layout fault
made ``signoff extract`` refuse the patched layout, make stopped, and the
sign-off counted the failed build as no catch. The extraction line now lets
make go on, and the merge runs only when Magic's netlist exists, so the GDS
is still built for lvs to judge and no merged netlist is left for the
benches.

36. CMFB gates forward biased while parked and at the hold edges
-----------------------------------------------------------------

The CMFB transmission gates had both bodies on their driven terminal. With
the bias up and the circuit parked, the outputs had no common-mode loop and
wandered between 0 and 1.5 V while the sense and refresh plates sat at VCM,
so the PMOS p+ on those plates was up to 0.88 V forward over an n-well on an
output (powerup at ss_cold). In operation the gates bodied on VCM were
0.3 V forward in full-scale holds and 0.52 to 0.74 V forward at the phase
edges and at the release from park, and at ff_hot up to 0.19 mA was drawn
from VCM through these junctions while parked. The models hold no parasitic
bipolars, so that injection into the substrate was never simulated. The
bodies now sit on the rails, the sense and refresh gates are twice as wide
for the resistance that this costs, and the outputs are held on VCM through
their own gates while parked. The largest forward bias of a CMFB device is
then 7 mV in the step and power-up runs at ss_cold and ff_hot (signoff sim,
with the devices' operating vectors). The planted fault
cmfb_body_on_terminal puts the bodies back on their terminal, and the step
run at ff_hot then reads 0.57 V. The cost is the current that VCM supplies
while parked (Ocosh circuit design, section 4).

37. Input switch over its rating with the supply tone
------------------------------------------------------

At ff_cold the worst pair of the input switch was XMGATE's drain to gate,
1.9437 V, which is VDD plus 54 mV that XMXP's channel charge put on GX when
P1 rose while the boosted gate was still at VSS. The specification's 20 mV,
5 MHz tone on VDD took it to 1.9636 V, over the 1.95 V rating, and other
bootsw nodes went 30 to 40 mV past a rail at the phase edges. A 13 fF MOS
load from GX to the bottom plate and the gate of the new well switch XMWT
now hold the GX kick to about 20 mV. The discharge device XMDIS is 1 um
wide with a dummy on P1BN, because its channel charge pulled the floating
gate below VSS at the start of track, and a MOS load on P1BN removes the
38 mV kick from P1B's edge. The worst bootsw pair then reads 1.9228 V
without the tone and 1.9429 V with it (step at ff_cold, signoff sim, the
tone from a copy of the deck before the tone row existed), shared between
the gate's 33 mV sag and the 31 mV overshoot of P1B from clkgen. The
switch's resistance at ss_cold rose from 34.5 to 35.2 ohm.

38. Charge device junction forward biased at power-up
------------------------------------------------------

While VDD ramped from 0 V with the gate parked at VSS, XMCHG's channel
stayed off below its threshold, the top plate trailed VDD, and the 0.5 pF
boost capacitor charged through XMCHG's source junction into its n-well on
the top plate, 162.5 uA at tt on the 10 ns ramp and 106 nA on the 1 us
ramp (powerup, signoff sim, the device's junction currents). The n-well is
now switched, by XMWV to VDD in hold and by XMWT to the top plate in track,
so only the well itself is charged through the junction, 23.7 nA and
0.17 nA on the same ramps.

39. First-stage reset well forward biased in hold
--------------------------------------------------

The first-stage reset XM14 sat in its own isolated p-well with the body on
XN. When P1E falls the first stage slews for about 5 ns, and XN rose up to
0.34 V above XP at ss_cold, so the well's junction on XP was 0.330 V
forward (junction_forward, 0.304 V at ss_hot; step, signoff sim). A body
on VSS was not taken, because the body effect about doubles the switch's
resistance, and the reset residue grows exponentially with it. The well is
now a net of its own, WR1, joined to XP and XN in track by two 1 um lvt
NMOS on P1E and pulled toward VSS in hold by a 1 um PMOS on P1E with its
n-well on VDD, since the ota has no inverse of P1E. In hold the well rests
at 0.51 to 0.57 V while XP and XN stay above 0.67 V at ss_cold. The worst
forward bias inside the ota is then 0.064 V, and junction_forward at
ss_cold reads 0.258 V on the top-plate switch. The reset residue, hold
error, phase margin and DC gain moved by a few percent at most, and the
noise estimate rose by 1.2 to 1.5 uV near 1 GHz, where the second crossing
moved from 1.046 to 1.071 GHz with the new junction loads on XP and XN.
The drawn ota grew by 263 um2 and its wiring by 44 fF.

40. clkgen nodes kicked past the rails at the fast edges
---------------------------------------------------------

At ff_cold device_stress read 1.941 V, and 1.955 V with the 20 mV, 5 MHz
tone on VDD (step, signoff sim). clkgen's stack nodes, CLKN, P2B, P1EB and
the output-reset well WRP went up to 51 mV past VDD and TD 42 mV below
VSS, because fast edges coupled through gate-drain and channel capacitance
into nodes held by weak or turning-off devices: the CLK edge into CLKN
through the NAND, the T and M edges into the floating PMOS stack nodes,
P2's 60 ps rise into P2B, P1E into P1EB, and the well ties' channel charge
into WRP and WRN as P2 and P2B switched. The CLK NAND, the T pull-up, the
P1EN stack, the P1EB inverter and XMHBN are narrower, and P2 rises through
a 6 um pull-up. XMHBP stays 16 um wide to hold P2B when the flip PMOS well
returns to VDD at each start of track. The stack nodes and TD take MOS
loads, and the reset-well ties to the rails are of minimum width. Every
clkgen node then stays within about 35 mV of the rails, the rows read
1.926 V plain and 1.943 V with the tone at ff_cold, every non-overlap grew
by 30 to 70 ps, and CLK to P1E fall is 0.48 ns at ss_cold. The worst pair
with the tone is now the flip NMOS's well tie XMWN2 against P1.

41. Output reset well behind the outputs at the end of the ramp
----------------------------------------------------------------

Once the CMFB held the outputs on VCM while parked, the outputs rose with
VCM as VDD ramped up, while the n-well WRP of the output reset's PMOS,
tied to them only through lvt PMOS ties on P1EB, stayed behind until the
outputs passed those ties' threshold. At ss_cold on the 10 ns ramp the
outputs stood 0.357 V above WRP at the moment VDD reached 1.71 V
(junction_forward_powerup, powerup, signoff sim). Two 1 um lvt NMOS ties
on PARK now join WRP to the outputs beside the PMOS ties while parked, and
carry it along at low levels. The same ties on P1E kicked the floating
well 40 mV above VDD at every start of track (1.9495 V with the VDD tone at
ff_cold), so they are gated by PARK, which falls once.

42. Power-down edges past the rails
-----------------------------------

A copy of the step deck with PD raised at 787 ns, in a hold, read device
stress 2.004 V at ff_cold and a forward junction of 0.296 V (run again
outside signoff, whose settings it lacked), while no bench of the
sign-off raises PD with the circuit running. The channel charge of the
CLK NAND's PDB device took its stack node CN 0.11 V below VSS, the mirror
diode's pull-down dropped N1 so fast that XM2's gate capacitance took its
source RS 0.3 V below VSS, and the fast rise of CLKPD through XMEP2's gate
lifted P1EN about 85 mV above VDD. CN now carries a MOS load, N1's
pull-down is a slow 2 um device and CLKPD rises through a 1 um PMOS. The
same copy then reads 1.939 to 1.948 V, with and without the VDD tone, and
0.277 V.

43. Noise read low from ngspice's transient operating point
------------------------------------------------------------

Section 29 mended hold_loop's low noise reading of 132.6 against 209.8 uV by
powering the whole circuit down after its transient, without showing what
had gone wrong. Each of ngspice's .ac and .noise analyses finds its own
operating point, starting from what the previous analysis left. When gmin
and source stepping fail, ngspice falls back to a transient operating
point, which starts from zero and runs a fixed time. The bench's DC paths
are 1 GH inductors, which settle in no such time, so the top plates, CMC
and the first-stage levels stay far from their DC values, and the noise
of the devices drops with their currents. A copy of the deck whose .noise
analyses were forced to that fallback read its probed nodes 609 to 721 mV
off the settled holds and the plain noise integral at 47 to 64 uV against
145 to 177 uV at tt (signoff sim), while the loop gain, found before, was
unchanged. hold_loop now reads its outputs, first-stage outputs, CMC and
tail after the op and after every .ac and .noise run through device probes
that keep the operating point of the last analysis, and prints no phase
margin or noise when any lies more than 3 mV from the settled holds. The
model's noise run makes the same check against its own op within 1 mV.
At every corner the analyses agree with the settled holds within 1.01 mV
(hold_loop, signoff sim).

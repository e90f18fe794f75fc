.. ==========================================================================
.. design.rst  circuit design of the track-and-hold
.. ==========================================================================

Ocosh circuit design
====================

1. Overview
-----------

Ocosh is a fully differential flip-around track-and-hold for 10 bits at
20 MS/s in SKY130, on 1.8 V devices only. Each side samples its input onto a
1 pF MIM capacitor through a bootstrapped NMOS switch, with the top plate held
at VCM. In hold the same capacitor is flipped around the hold amplifier, so
the gain is one whatever the capacitor matching. CLK high is track and CLK
low is hold, and the sample is taken at the falling edge of CLK.

The blocks and their files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Block
     - File
     - Function
   * - ota
     - ``netlist/ota.spice``
     - Folded-cascode first stage with an NMOS input pair, class-A NMOS
       second stage, hybrid compensation, first-stage CM loop and reset
   * - cmfb
     - ``netlist/cmfb.spice``
     - Switched-capacitor output CMFB with a PARK preset
   * - bias
     - ``netlist/bias.spice``
     - Constant-gm reference on ``res_high_po`` with start-up and PD
   * - bootsw
     - ``netlist/bootsw.spice``
     - Bootstrapped input switch with switched isolated p-wells
   * - clkgen
     - ``netlist/clkgen.spice``
     - Non-overlapping P1, P1E, P2, their complements and PARK
   * - ctrl
     - ``rtl/ctrl.sv``, ``netlist/ctrl.spice``
     - Power-up sequencer (EN_BIAS, RUN, RDY), whose gate netlist is typed
       out from the flow's synthesis as kit standard cells
   * - ocosh
     - ``netlist/ocosh.spice``
     - Top level: Cs, top-plate switches, flip gates, output reset, VCM
       decoupling, wire loads and the block instances
   * - ota layout
     - ``layout/ota.py``
     - gdstk script that draws the ota (ota_core and ota_cm1 in one flat
       cell) into ``build/gds/ota.gds``

Every analog circuit is hand-written SPICE, sized from the gm/ID, inverter
and switch tables in ``char/tables`` (Sizing tables, sections 1 to 3), with
the reason for each size beside the device. ctrl is synthesised
SystemVerilog, described in *Ocosh power-up sequencer*. The ota is drawn, and every bench
of the whole circuit simulates its capacitance-only extraction. The other
blocks are simulated from the schematic with estimated wire loads.

2. Hold amplifier
-----------------

2.1 First stage
~~~~~~~~~~~~~~~

The input pair is ``nfet_01v8_lvt`` at L = 0.15 um, 128 um wide, at gm/ID 20
and 0.42 mA a side (8.3 mS). The pair is kept narrow so that its gate
capacitance leaves the feedback factor at 0.81 to 0.85. The lvt devices keep
the tail node above 0.2 V with the input at 0.9 V at ss_cold. The 0.83 mA
tail is cascoded, which cuts its output conductance 15 times. The PMOS
folding sources carry 1.3 mA each at gm/ID 6 with L = 0.8 um for noise, and
the PMOS cascodes are lvt for headroom. The NMOS cascodes are
``nfet_01v8_lvt`` at L = 0.15 um and 375 um wide, at gm/ID 21, for about
18 mS each. The sinks below them run at gm/ID 5 with L = 2 um. A sixth of the
sink current is the first-stage CM loop's share, on devices at L = 1 um so
that their gate capacitance keeps the CMFS pole clear of the loop's
crossover.

The first-stage CM loop senses XP and XN on the gates of a ``pfet_01v8_lvt``
pair against a replica level VREFX and steers its tail into a diode that
drives the CM share of the sinks. The sense half drains straight to VSS, so
the loop can steer over its whole range. A PMOS sense pair fits at the
first-stage output level at ss_cold, where an NMOS pair has no room for its
tail. The sense pair is twice as wide as the reference half, so XP and XN
settle 43 to 175 mV above VREFX (Ocosh design review, RV-3).

2.2 Second stage and output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each side is an ``nfet_01v8_lvt`` common-source device at L = 0.35 um with
0.57 mA. Both sides share a tail sink of 1.14 mA, so the second stage has no
common-mode gain from the first-stage outputs (section 9.3). Its source
node S2 sits near 0.26 V at tt and 0.205 V at ss_cold, where the tail keeps
127 mV past Vdsat.
The PMOS loads are driven by CMC from the switched-capacitor CMFB, so a rise
of the output CM lowers the load current and the loop is negative through
one stage. VBCM, the CMC level at balance, comes from a replica of the
second-stage tail and load.

The CMFB senses OUTP and OUTN on 0.3 pF capacitors to CMC. Two 0.45 pF
refresh capacitors are charged to VCM - VBCM in P1 and placed across the sense
capacitors in P2, which leaves 40 % of a CM error after each cycle. While PARK
is high the sense capacitors are held at VCM - VBCM, CMC at VBCM and both
outputs at VCM. Its switches are lvt transmission gates with their bodies
on the rails, so no junction is forward biased in any state. The sense
gates are 8 and 16 um and the refresh gates 2 and 4 um wide, twice the
widths that bodies on the driven terminal needed, because rail bodies
doubled the mid-rail resistance at ss, -40 C, 1.71 V (a 1 and 2 um gate
reads 10.5 against 5.4 kohm at 0.9 V, a sweep of the gate alone on the
schematic). With bodies on the driven terminal,
the PMOS p+ on the sense plates was up to 0.88 V forward over an n-well on
an output while parked (Ocosh design failures, section 36).

The ota takes 4.1 mA at tt. Its bias branches run at 34 uA each, because at
20 uA the internal levels took about 250 ns to settle after PD fell.

2.3 Hybrid compensation
~~~~~~~~~~~~~~~~~~~~~~~

Cc2 is 6 pF a side (six 1 pF MIM capacitors) from each output to the source
of the NMOS cascode of the branch that drives it (SP to OUTP, SN to OUTN). The
cascode source is a low-impedance node, so Cc2 feeds the output current back
without the right-half-plane zero of plain Miller compensation. Cc1, 0.25 pF
from each first-stage output to its own output, splits the complex pole pair
that the cascode node leaves. The hold noise, not stability, sets Cc2
(section 5).

The Cc2 path has a left-half-plane zero at gmc / (2 pi Cc2), where gmc is the
NMOS cascode's transconductance. The zero stays in the closed loop, and a
zero close to the loop crossover leaves a slow pole carrying much of the
step. From the schematic's operating points the zero is 2.6 to 3.2 times the
loop crossover over the corners (Ocosh design review, RV-5). The hold_loop
bench prints the frequency of -180 degrees over the crossover instead of the
zero, because the extracted ota has no device to probe, and the step bench
prints the error at 10 and 14 ns, where a slow tail would show.

2.4 Resets in track
~~~~~~~~~~~~~~~~~~~

The output reset (lvt NMOS and PMOS) joins OUTP and OUTN while P1E is high.
Joining the outputs alone does not reset a two-stage amplifier, because the
first-stage outputs float and the charge on Cc1 and Cc2 holds the
difference. An lvt NMOS inside the ota, 96 um wide, therefore also joins XP
and XN while P1E is high. It sits in an isolated p-well of its own, WR1,
which two 1 um lvt NMOS join to XP and XN while P1E is high and a 1 um PMOS
pulls toward VSS in hold, where it rests at 0.51 to 0.57 V, under XP and
XN at 0.67 V or more (step deck at ss_cold run again with the sign-off's
ngspice settings, ota extracted, other blocks on the schematic). With the well on XN, XN rose up to 0.34 V above
XP as the first stage slewed at the start of a hold, and the well's junction
on XP was 0.33 V forward (Ocosh design failures, section 39). The second stage turns this
switch's resistance into a Miller capacitance of about gm2 R Cc2 on the
outputs, so its width follows Cc2. P1E's driver in clkgen was made twice as
strong for the wider switch, because a slow P1E edge moved the top plates
before the top-plate switches opened.

The output reset is 8 um wide in each device. At the start of track the
bottom plates swing from the outputs to the new input and kick the top plates
about 0.7 V apart, and the amplifier carries that kick onto the outputs. The
outputs then decay with the reset's resistance against the second stage's
Miller load, with a time constant of about 0.33 ns + 13.7 ns um / W, so the
difference left when P1E falls shrinks exponentially with the width. At ss
with low passives, -40 C and 1.71 V, 5 um left 1.57 mV and 8 um left
0.10 mV (step, extracted ota, make crossings; Ocosh design failures,
section 25), and 0.14 mV in the crossing run with ctrl and the present
step bench.

3. Sampling network
-------------------

The input switch (bootsw) is an ``nfet_01v8`` 20 um wide at L = 0.15 um, about
41 ohm at ss_cold over 0.6 to 1.2 V. Its boost capacitor is 0.5 pF, 16 times
the switch gate. The boosted gate reaches VDD plus the input, about 3.1 V at
ff_cold, so every device with a terminal on the gate or on the boost
capacitor's top plate sits in a well of its own: the NMOS devices in isolated
p-wells tied to their sources or to the bottom plate, XMGATE with its n-well
on the top plate, and the charge device XMCHG with its n-well switched to VDD
in hold and to the top plate in track. The switched well keeps XMCHG's
source junction from charging the boost capacitor while VDD ramps up with
the gate parked at VSS (Ocosh design failures, section 38). The gate is
discharged through a cascode whose gate is at VDD, and a clamp holds the
bottom plate at VSS until the gate is up. A 13 fF MOS load holds the kick
that P1's rising edge puts on the gate drive GX to about 20 mV, and a narrow
discharge device with a dummy limits the gate's sag below VSS at the start
of track to about 33 mV. The largest voltage across a bootsw device is then
1.922 V at ff_cold and 1.923 V at ff_hot (switch_stress, CI run, ota
extracted, other blocks on the schematic). In a run before clkgen's edges
were reworked it read 1.943 V at ff_cold with the 20 mV supply tone (a copy
of the step deck, signoff sim), shared by that sag and the overshoot of P1B
from clkgen.

The other switches pass mid-rail levels and are lvt devices. Those of the
sampling side and the output reset take switched well ties, and the CMFB
gates take rail bodies (section 2.2). Each well's rail-side device runs on a phase that does
not overlap the phase of its ties (P2 or P2B where the ties run on P1E or
P1EB, P1 or P1B where they run on P2 or P2B), so no plate or output is joined
to a rail at an edge. The top plate's tie to its well in hold, XMWT2, is a
standard-threshold device at L = 0.5 um, because it sits off with 0.9 V
across it for the whole hold, where an lvt device leaked 0.55 nA from the
floating plate at ff and 125 C. The top plate now leaks 74 pA, a 1.8 uV droop
over a hold.

The resistances below are the sizing targets and the worst values of the
crossing sweep at ss_cold and 1.71 V over each switch's own signal range, from
the schematic, in the crossing run of this revision (Ocosh crossings,
section 5).

.. list-table::
   :header-rows: 1
   :widths: 18 38 14 15 15

   * - Switch
     - Devices
     - Target
     - Worst
     - At
   * - Input
     - bootstrapped ``nfet_01v8``, W = 20 um
     - 60 ohm
     - 41 ohm
     - sizing table
   * - Flip
     - lvt NMOS 24 um, lvt PMOS 48 um, bodies on OUT in hold
     - 200 ohm
     - 187 ohm
     - crossing
   * - Top plate
     - lvt NMOS 4 um, body on its terminals in track
     - 2 kohm
     - 2,238 ohm
     - crossing
   * - Output reset
     - lvt NMOS 8 um, lvt PMOS 8 um
     - 1 kohm
     - 976 ohm
     - crossing

The top-plate switch exceeds its target at the end of its range. Its row,
top_plate_settling, holds at every corner.

The phases come from clkgen, built from static CMOS gates. P1E falls first
and opens the top-plate switches and both resets, which fixes the sampled
charge. P1 follows and opens the input switches. P2 rises after the
non-overlap. PD parks clkgen with P1 low, P1E high, P2 low and PARK high.

4. Bias
-------

The bias generator sums two shares on IBIAS. A constant-gm reference with a
4.8 kohm ``res_high_po`` resistor and L = 2 um mirrors gives a sixth of its
current, and a threshold reference (the Vgs of an NMOS across a second
``res_high_po`` resistor, through an lvt follower) gives the rest. The
constant-gm current alone ranged from 16 uA at ss_cold to 50 uA at ff_hot,
because it goes as 1/(mu R^2), and every level shift in the ota grew with it
(Ocosh design review, R3-1). The threshold share falls with temperature and
partly tracks R, so IBIAS is 20.1, 18.0, 17.2, 23.7 and 24.4 uA at tt,
ss_cold, ss_hot, ff_cold and ff_hot (schematic operating points), inside the
20 uA +-30 % target. With low passives at ss it reaches 26 uA, and with
high passives at ff it falls to 15.7 uA.

Each reference has its own start-up. In the constant-gm core a follower
from VDD lifts the NMOS diode's gate N1 while the start-up node ST is high,
so the mirror turns on from the diode side, and ST is cleared once N1 is up.
The threshold reference is lifted out of its zero state by a kicker on its
Vgs node, which a weak detector clears once that node is up. PD high turns
every branch off. The start-up nodes ST and SQ are pulled up by 4 uA PMOS
devices (L = 2 um) that are switched on PD at their supply end, so that
their channel charge is drawn while the PD pull-downs still hold ST and SQ.
The bias is released over about 30 ns by a weak pull-down on BIASPD in the
top level. Power-down is applied at once. With the first start-up, whose
L = 8 um pull-ups were gated on PD itself and whose kicker pulled the mirror
gate down, ST and SQ fell 0.47 V and N1 0.3 V below VSS at the release, and
a device across them saw VDD plus that dip (Ocosh design failures,
section 32).

The power-up sequencer ctrl turns the bias on with EN_BIAS two CLK edges after
PD falls and keeps clkgen and the CMFB parked until RUN, ten cycles later.
While parked, the outputs are joined, the top plates sit on VCM and the
CMFB holds both outputs on VCM through its park gates. The second stage is
not balanced while CMC sits on VBCM, so VCM then supplies about 80 uA at
ss_cold and 30 uA at ff_hot once the bias has settled, and up to 1 mA for
about 50 ns while the bias starts (powerup at ss_cold and ff_hot, signoff
sim). The parked outputs settle 6 to 80 mV below VCM. When PARK falls, the
sense capacitors still hold the balanced charge, so the CMFB pulls the
output CM back within the first track phase. RDY rises two cycles
after RUN, 14 rising CLK edges after PD falls, and every hold that begins
after it is valid. Before the sequencer, PARK fell with PD while the bias was
still settling, and the output CM ran down to VSS and took about 300 ns to
come back (Ocosh design review, R3-3).

5. Hold noise
-------------

The hold noise is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in transient. The hold_loop bench
runs .noise on the hold configuration (flipped Cs, switches in their hold
states, CMFB, bias and the ota) and forms

    noise_estimate = sqrt(N^2 + 2 k T / (beta Cs))

where N is the differential output noise integrated from 1 MHz to 10 GHz, T
the bench temperature, Cs the sampling capacitor as the run has it and beta
the loop gain over the ota's own gain at 10 MHz. The second term is the kT/C
noise sampled onto Cs when P1E falls.

The lower limit of 1 MHz follows from the reset of the top plates in every
track. Noise that integrates on a floating plate, such as the shot noise of
the off well ties, grows over one hold only, and for its 1/f^2 spectrum the
integral from 1/(4 pi^2 T), with T = 24.5 ns, equals that growth. The part
below 1 MHz is printed as noise_below_1mhz_uv (10 to 22 uV). About 13 uV of it
is amplifier flicker and thermal noise that the reset does not remove, which
the estimate leaves out and which adds 0.4 uV in power to the worst total.
The plain integral from 1 kHz is printed as noise_hold_uv.

The largest contributors at ff, 125 C are listed below, before and after the
repair, from per-device .noise runs of the hold configuration on the
schematic (before at 1.71 V from 1 kHz, after at 1.89 V from 1 MHz).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - Before (uV)
     - After (uV)
   * - Total of the .noise run
     - 298
     - 187
   * - XMWT2, top-plate well tie (each side)
     - 101
     - 0.4
   * - XM1, XM2, input pair
     - 84, 84
     - 52, 51
   * - XM8, XM9, NMOS cascodes
     - 82, 81
     - 65, 63
   * - XM15, XM16, second stage
     - 71, 71
     - 49, 49
   * - XM4, XM5, folding sources
     - 66, 65
     - 42, 40
   * - XM10 to XM13, sinks (each)
     - 50
     - 37
   * - XM22, XM23, CM sinks
     - 42
     - 41, 40

The NMOS cascodes now dominate. Their share grows with Cc2 over the load,
because the Cc2 path injects their noise at the output, so a larger Cc2
gains little more.

Each analysis of hold_loop finds its own operating point. Small NMOS probes
on the outputs, the first-stage outputs, CMC and the tail keep each node's
voltage as their vgs, which the device reports for the operating point of the
last analysis. After the op and after each .ac and .noise run the bench
compares them with the same nodes at the end of the last settled hold of the
whole circuit, and prints no phase margin or noise if any differs by more
than 3 mV. The top plates take their settled level through 1 GH, about
10 mV below VCM, which the charge of the top-plate switch leaves in every
hold. With them on VCM the tail sat 10.3 mV above its settled level. At tt
the largest difference is 0.04 mV at 27 C and 0.29 and 0.39 mV at 125 C
(signoff sim). A run whose .noise analyses were forced to ngspice's
transient operating point (a copy of the deck with ``optran 0 0 0 100n 10u
0`` ahead of them) read the probed nodes 609 to 721 mV away, the plain noise
integral at 47 to 64 uV against 145 to 177 uV, and printed no noise
estimate. That is the mechanism of the low readings of Ocosh design
failures, section 29. The transient operating point starts from zero and
runs a fixed time, in which the 1 GH DC paths never settle. The model's
noise run makes the same comparison with its own op, and its probed nodes
agree within 0.0005 mV at tt, 27 and 125 C (signoff sim).

The noise_estimate row holds the estimate at 125 C and at both supply ends
at every corner. With the extracted ota it is 201.3 to 219.1 uV over every
corner and both supply ends, worst at ff and 1.89 V (CI run). On the
schematic, before the layout went in, it was 206.8 to 224.2 uV. The
specification's noise row is judged on the model (section 10), which forms
the same estimate from its own run of the hold configuration.

6. Offset over mismatch
-----------------------

The output offset comes from the step_offset bench, which settles two
300 ns holds at -FS/2 and +FS/2 and takes the mean of the two settled
errors. The hold error less that offset is the row hold_error_nooffset. The
figures below come from 32 fixed-seed mismatch samples at tt and eight at
ss_cold and ff_hot in the CI run of this revision, with the ota extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 16 16

   * - Corner
     - Seeds
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Range (mV)
     - hold_error_nooffset worst (% FS)
   * - tt
     - 32
     - +0.61
     - 1.97
     - 5.92
     - -3.17 to +4.25
     - 0.0108
   * - ss_cold
     - 8
     - +0.01
     - 2.02
     - 6.07
     - -3.09 to +2.90
     - 0.0131
   * - ff_hot
     - 8
     - +0.04
     - 2.09
     - 6.26
     - -3.26 to +3.12
     - 0.0152

The offset is not trimmed. Its three sigma about the mean at tt, -5.3 to
+6.5 mV (0.5 % FS), is held by the own row offset_3sigma inside 10 mV,
the bound that the rejection benches set on a record's mean offset, which
lies above the mean plus four sigma (8.5 mV). A held output therefore
differs from its sampled input by the offset, several times the hold-error
limit, and the hold_error row, which runs without mismatch as the
specification writes it, covers the error less that offset only. The same
seeds give nearly the same offsets at every corner, because the mismatch
comes from the same devices. The merged extraction of the ota draws each
device's mismatch once at its total width (section 7), so these samples
differ one by one from those of the finger-by-finger extraction, which gave
a sigma of 2.35 mV over eight seeds.

7. Layout
---------

The ota (ota_core and ota_cm1) is drawn as one flat cell by
``layout/ota.py``, a short gdstk script whose device, resistor and capacitor
tables match ``netlist/ota.spice``. The devices are drawn by the script's
own functions for a multi-finger MOS, a poly resistor, a MIM capacitor and
tap rings, and the wires are its own segments (metal 1 inside the devices,
metal 2 tracks along the rows, metal 3 spines across them). The picture
below is ``doc/ota_layout.png``, made by ``layout/snapshot.py`` from the
GDS of this revision.

.. image:: ota_layout.png
   :width: 60 %

The floorplan is eleven rows, each centred on the cell's vertical axis, with
the P side (XP, FA, SP, OUTP) on the left and the N side mirrored on the
right. From the bottom the rows hold the bias NMOS and the resistors, the
second-stage tail in two halves around the first-stage tail, the tail
cascode between the CM sinks, the sinks with the input pair between them,
the NMOS cascodes, the second stage with the first-stage reset between its
halves, the PMOS loads, the PMOS cascodes, the folding sources, the bias
PMOS and, at the top, the first-stage CM sense quad. The nets of each
differential pair take mirrored spines and share one track level in every
row where they do not cross.

The matching is as follows.

- The input pair is interdigitated ABBA, two fingers a letter, in one
  diffusion, so it is common-centroid. Two dummy fingers sit at each end.
  Its body is TAIL, so it sits in an isolated p-well in a deep n-well with
  its tap on TAIL.
- The first-stage reset XM14 sits in its own isolated p-well with its body
  on XN, centred between the second-stage halves. Its p-well junction loads
  XN with about 17 fF more than XP.
- The CM sense quad (ota_cm1 XM2 to XM5) shares an n-well on its tail,
  interdigitated ABCDBAABDCBA, common-centroid for every device, with
  dummies.
- The NMOS cascodes, sinks, folding sources, PMOS cascodes and loads are
  mirrored about the axis.
- Each side's six Cc2 and its Cc1 are stacked on one metal-3 bottom plate
  on the output, in columns mirrored beside the core, with the metal-4 top
  plates strapped to the SP, SN, XP and XN spines.
- Every row has its own tap ring, p-tap on VSS or n-tap on VDD.

A run of ``signoff run signoff/ota.toml`` on this layout gives the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - KLayout DRC and Magic DRC
     - no errors
   * - LVS (Magic extraction, netgen)
     - match
   * - Area (ota.area_um2)
     - 35,864 (175 by 205 um) um2
   * - Wiring capacitance (ota.wiring_fF)
     - 3,813 fF
   * - ota_dc_gain, five corners
     - 75.4 (ff_hot) to 83.3 dB (ss_cold), 20 uA bench bias, CI run

Magic's extraction gives one transistor per drawn finger, 963 in the ota
against the schematic's 47, and each whole-circuit transient took four to five
times the CPU time that it takes now. ``make layout`` therefore extracts
the ota with ``signoff extract`` and merges each set of parallel fingers
(same model, L, gate, body and pair of drain and source nets) into one
device with W and the drain and source areas and perimeters summed per side
and nf the finger count (``tools/merge_fingers.py``). A finger drawn the
other way round adds its source area to the device's drain. Every extracted
capacitor is kept, and shorted dummies are merged only among themselves.
The merged netlist holds 47 transistors and is given to both configurations
as the ota's extracted netlist, which the sign-off matches against the
schematic. On the same machine the step bench at tt took 46 CPU seconds
with it against 216 with Magic's netlist, and read hold_error 0.0075122
against 0.0075198 % FS.

The kit draws the mismatch of each MOS instance once, with a spread that
scales as 1/sqrt(L W mult) of the instance. In Magic's netlist each finger
drew its own value and the fingers of a device averaged them. The merged
device draws once at its total width, as the schematic does, so the spread
of each device is unchanged to first order, but every fixed seed draws
other values. Neither netlist models a gradient across the fingers.

8. Performance
--------------

The first table below gives every row of the specification and the
project's own rows at every corner, from the CI run of this revision on a
clean clone, with the ota simulated from its extraction with the fingers
merged, ctrl in transistors from its gate netlist and the other blocks on
the schematic with estimated wire loads. Each cell is the worst value of
the row at that corner over its conditions and mismatch samples, and a dash
marks a corner that the row does not run. The README carries the worst
value of each row with its margin.

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 12 12 12 12

   * - Row
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - dc_gain
     - dB
     - 80.69
     - 78.32
     - 83.67
     - 80.68
     - 75.45
   * - phase_margin
     - deg
     - 85.02
     - 87.45
     - 87.37
     - 83.09
     - 81.97
   * - hold_error
     - %FS
     - 0.007541
     - 0.02012
     - 0.006289
     - 0.008237
     - 0.01426
   * - hold_error_tt
     - %FS
     - 0.007541
     - -
     - -
     - -
     - -
   * - sfdr
     - dBc
     - 97.28
     - -
     - -
     - -
     - -
   * - rej_vdd
     - dB
     - 60.35
     - -
     - -
     - -
     - -
   * - rej_gnd
     - dB
     - 67.28
     - -
     - -
     - -
     - -
   * - noise
     - uV
     - 210.1
     - 203.3
     - 203.3
     - 218.6
     - 218.6
   * - power
     - mW
     - 7.667
     - -
     - -
     - -
     - -
   * - model_agreement
     - %FS
     - 0.001612
     - 0.005435
     - 0.002107
     - 0.002194
     - 0.002386
   * - switch_stress
     - V
     - 1.831
     - 1.749
     - 1.744
     - 1.922
     - 1.923
   * - cm_phase_margin
     - deg
     - 60.62
     - 62.94
     - 55.08
     - 59.57
     - 65.15
   * - startup
     - %FS
     - 0.008682
     - 0.02047
     - 0.006236
     - 0.008297
     - 0.01452
   * - logic_bench
     - 
     - 0
     - -
     - -
     - -
     - -
   * - logic_checks
     - 
     - 1.332e+04
     - -
     - -
     - -
     - -
   * - logic_reset
     - 
     - 0
     - -
     - -
     - -
     - -
   * - flow_violations
     - 
     - 0
     - -
     - -
     - -
     - -
   * - flow_setup
     - ns
     - 37.39
     - -
     - -
     - -
     - -
   * - flow_hold
     - ns
     - 0.204
     - -
     - -
     - -
     - -
   * - sfdr_model
     - dBc
     - 117.5
     - -
     - -
     - -
     - -
   * - rej_vdd_45m
     - dB
     - 53.36
     - -
     - -
     - -
     - -
   * - rej_gnd_45m
     - dB
     - 60.39
     - -
     - -
     - -
     - -
   * - hold_error_nooffset
     - %FS
     - -
     - -
     - 0.01315
     - -
     - 0.01521
   * - hold_error_nooffset_tt
     - %FS
     - 0.01076
     - -
     - -
     - -
     - -
   * - offset_3sigma
     - mV
     - 6.52
     - -
     - -
     - -
     - -
   * - cm_recovery
     - mV
     - 9.392
     - 17.84
     - 14.27
     - 2.202
     - 3.913
   * - reset_residue
     - mV
     - 0.002213
     - 0.1056
     - 0.1514
     - 0.0009166
     - 0.001997
   * - top_plate_settling
     - mV
     - 0.1578
     - 0.0233
     - 0.1458
     - 0.1164
     - 0.1882
   * - noise_estimate
     - uV
     - 210.7
     - 203.3
     - 203.3
     - 218.6
     - 218.6
   * - out_cm_op
     - V
     - 0.8955
     - 0.8944
     - 0.8924
     - 0.897
     - 0.8995
   * - ready_hold_error
     - %FS
     - 0.008007
     - 0.02039
     - 0.006384
     - 0.01504
     - 0.01331
   * - ready_cm_error
     - mV
     - 6.96
     - 10.75
     - 12.7
     - 3.778
     - 1.302
   * - ctrl_run_delay
     - cycles
     - 10
     - 10
     - 10
     - 10
     - 10
   * - ctrl_rdy_delay
     - cycles
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ctrl_parked
     - V
     - 0.0005569
     - 0.0008898
     - 0.07684
     - 0.0003392
     - 0.000417
   * - device_stress
     - V
     - 1.836
     - 1.749
     - 1.767
     - 1.928
     - 1.925
   * - device_stress_tone
     - V
     - -
     - -
     - -
     - 1.946
     - -
   * - junction_forward
     - V
     - 0.2803
     - 0.2854
     - 0.2598
     - 0.2687
     - 0.282
   * - junction_forward_powerup
     - V
     - 0.2869
     - 0.2894
     - 0.2631
     - 0.2768
     - 0.283
   * - ramp_junction_current
     - uA
     - 0.1874
     - 1.763
     - 0.191
     - 0.002134
     - 1.796


The second table gives the figures of the CI run before the fingers were
merged (the revision with 54 minutes of CI), for the rows that it recorded
at every corner. The other rows of that run are known by their worst
values only (README of that revision). Most figures moved by less than the
change of mismatch draw or finger merge explains. The switch stress fell
from 1.9437 to 1.923 V and the SFDR rose from 89.4 to 97.3 dBc with the
input switch's smaller kicks and clkgen's slower edges, the CM recovery
after a kick rose from 16.0 to 17.8 mV at ss_hot with the CMFB's rail
bodies, and the startup row, 0.0140 % FS at worst before, now reads
0.0205 % FS at ss_hot on the 1 us ramp, level with the hold error there.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - DC gain (dB), ota_ol
     - 80.7
     - 78.2
     - 83.6
     - 80.7
     - 75.5
   * - Hold loop phase margin (deg), hold_loop
     - 84.6
     - 87.1
     - 86.7
     - 82.7
     - 81.6
   * - Hold loop crossover (MHz), hold_loop
     - 158
     - 99
     - 154
     - 238
     - 163
   * - Amplifier supply current (mA), ota_ol
     - 4.10
     - 3.49
     - 3.53
     - 4.85
     - 5.10
   * - Hold error, 18 to 24.5 ns (%FS), step
     - 0.0075
     - 0.0207
     - 0.0076
     - 0.0089
     - 0.0141
   * - Error at 10 ns (%FS), step
     - 0.0787
     - 1.47
     - 0.349
     - 0.0106
     - 0.023
   * - Error at 14 ns (%FS), step
     - 0.00939
     - 0.14
     - 0.0176
     - 0.00783
     - 0.0124
   * - Switch stress (V), step
     - 1.8533
     - 1.7618
     - 1.7676
     - 1.9437
     - 1.9342
   * - Reset residue (mV), step
     - 0.00171
     - 0.0874
     - 0.0904
     - 0.000897
     - 0.00207
   * - Output CM error in the judged holds (mV), step
     - 10.2
     - 12.3
     - 13.1
     - 6.3
     - 4.5
   * - Output CM in settled holds (V), hold_loop
     - 0.894
     - 0.894
     - 0.892
     - 0.896
     - 0.898
   * - Noise estimate at the corner (uV), hold_loop
     - 177
     - 203
     - 147
     - 159
     - 219
   * - CM loop margin, worse loop (deg), cm_loop
     - 60.6
     - 62.9
     - 55.1
     - 59.5
     - 65.0
   * - Output CM error after a 0.3 V kick (mV), cm_kick
     - 9.4
     - 16.0
     - 12.4
     - 3.5
     - 4.9

At tt the whole circuit takes 7.67 mW, and the SFDR of a 64-sample record
near Nyquist is 97.3 dBc (CI run).

9. Changes from the 0.15 um, 1.35 V design
------------------------------------------

The amplifier is carried over from a 0.15 um design at 1.35 V, which reached
75 dB, 350 MHz and 55 degrees into 3.5 pF at 4 mW. The changes for SKY130
and their reasons are given below.

9.1 Supply, devices and bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply is 1.8 V, and the cascodes are kept, because SKY130's intrinsic
gain at short L is lower. Current sources run at L = 0.5 to 2 um. The
crossover target is 200 MHz instead of 350 MHz, because settling to 10 bits in
18 ns needs less bandwidth than the source design's pipeline did.

9.2 Compensation
~~~~~~~~~~~~~~~~

Cc2 is 6 pF instead of 250 fF. With a 1 pF load the hold noise at 125 C, not
stability, sets its size, and the first stage was scaled with it to keep the
loop crossover. Cc2 sits on the NMOS cascode source (the N side) and not on the
PMOS folding node, because the folding node also carries the input pair's
drains and PMOS devices two to three times as wide, which would put a
low-frequency pole and a slow zero into the Cc2 path. The N-side cascode is
wide and at gm/ID 21, so that the compensation zero stays near three times
the loop crossover.

9.3 Common mode
~~~~~~~~~~~~~~~

The output CMFB drives the second-stage loads, and the first stage has a
continuous-time CM loop of its own. A capacitive sense driving the first-stage
sinks would be positive feedback through the inverting second stage. The
second stage also has a tail of its own: in hold the output common mode
returns through the flipped Cs to the input pair, and without the tail this
path closed a third, positive CM loop that latched the holds.

9.4 Switches and resets
~~~~~~~~~~~~~~~~~~~~~~~

The input switches are bootstrapped in switched isolated p-wells so that no
terminal pair exceeds 1.95 V, and the mid-rail switches are lvt devices,
because SKY130's thresholds at ss and -40 C leave ordinary devices off at
0.9 V. The flip gates and resets take switched well ties, and the CMFB gates
take rail bodies. The first-stage reset inside the ota (new port
P1E) is new, for the reason given in section 2.4.

10. Model
---------

10.1 Block runs
~~~~~~~~~~~~~~~

The model (``model/``) is the bench ``model`` of the sign-off. At each
corner it simulates the blocks through the corner's netlist, with the ota
extracted, and forms the hold error, the settling and the hold noise from
the results. It then runs the transistor step bench at the same corner and
prints both hold errors and their difference, the figure of the row
model_agreement. The step deck is built at run time from ``benches/step.sp``
itself, so a change to that bench carries over. The block runs are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit and analysis
     - Used for
   * - transfer
     - ota in hold, input servoed at DC so that the output difference
       sweeps -0.8 to +0.8 V; operating point
     - input needed for each output (static error), first-stage tail,
       second-stage tail and load currents, Cc2 read from the netlist
   * - hold
     - hold configuration as in hold_loop, double injection at the ota
       inputs, .noise from 1 MHz to 10 GHz
     - loop gain T(f), feedback factor at 10 MHz, Cs, output load, band noise
   * - track
     - clkgen with the phase loads of both sides and the CMFB, one bootsw
       per input level from 0.55 to 1.25 V with 10 uA drawn from its output
     - delay from the CLK edge to P2, input switch resistance against level

The hold configuration's output CM loop is closed at DC through a source of
OCM - VCM + VBCM, the level at which the CMFB's sense capacitors balance,
instead of the settled holds of the whole circuit. Its output CM is 0.8946 V
at tt, against 0.894 V in the settled holds (section 8). The block runs take
about 40 CPU seconds at tt, and the transistor step, which is the step
bench with ctrl, about 200 (CI run).

10.2 Hold error
~~~~~~~~~~~~~~~

Each judged hold starts from the output reset (zero difference) when P2
rises and ends at the settled output that the flip-around reaches,
Vout = Vin - Vi(Vout) / beta, where Vi is the ota input that the DC transfer
needs for Vout. The step towards it is first slew-limited and then linear:

- The slew rate is the lower of the first stage's, Itail / Cc2, and the
  second stage's, 2 min(Iload, Isink - Iload) / (CL + Csense + Cs (1 - beta)
  + Cc2), both differential.
- The loop gain is fitted with a rational function (the fewest zeros and
  poles that meet 3 % up to five times the crossover). The closed-loop
  poles are the roots of D + N and the step error is the sum of their
  residues in D / (s (D + N)), which carries the Cc2 zero.
- Slewing hands over to the linear response at the level where the linear
  response is steepest, with its slope equal to the slew rate.

The hold error is the worst |error| from 18 to 24.5 ns over the three holds
(-FS/2, +FS/2, -FS/2), and the errors at 10 and 14 ns are taken the same way.

10.3 Noise and SFDR
~~~~~~~~~~~~~~~~~~~

The noise figure is an estimate from .noise, formed as the noise_estimate row
forms it (section 5). The SFDR comes from a record of 4096 samples with 1987
cycles, near 31/64 of 20 MS/s. Each side lags its input through the source
and the input switch at its own level, and each sample then passes the
static transfer and the settling residue at 18 ns of a hold of its size.
Charge injection, clock feedthrough and the CMFB are left out, so the model's
SFDR is an upper bound.

10.4 Results
~~~~~~~~~~~~

The figures below come from the model bench of the CI run at each
condition, with the ota extracted and ctrl in the transistor step, which
is the step bench itself (Ocosh design failures, section 31). ss_hot and
ff_hot are the noise row's 125 C runs of ss_cold and ff_cold, which give
the same figures because the passives of each pair are alike. The noise row is judged at 125 C only, and
its worst is 219.1 uV at ff_hot, as the noise_estimate row gives.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, 27 C
     - tt, 125 C
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Hold error, model (%FS)
     - 0.0059
     - 0.0091
     - 0.0143
     - 0.0042
     - 0.0119
     - 0.0060
   * - Hold error, transistors (%FS)
     - 0.0075
     - 0.0105
     - 0.0207
     - 0.0076
     - 0.0141
     - 0.0089
   * - Agreement (%FS)
     - 0.0016
     - 0.0014
     - 0.0064
     - 0.0034
     - 0.0023
     - 0.0028
   * - Error at 10 ns, model (%FS)
     - 0.043
     - 0.132
     - 0.773
     - 0.194
     - 0.0176
     - 0.0063
   * - Error at 10 ns, transistors (%FS)
     - 0.079
     - 0.248
     - 1.467
     - 0.349
     - 0.0230
     - 0.0106
   * - Error at 14 ns, model (%FS)
     - 0.0066
     - 0.0142
     - 0.078
     - 0.0088
     - 0.0119
     - 0.0060
   * - Error at 14 ns, transistors (%FS)
     - 0.0094
     - 0.0194
     - 0.140
     - 0.0176
     - 0.0124
     - 0.0078
   * - Noise (uV), estimate
     - 176.5
     - 210.2
     - 202.8
     - 147.2
     - 219.1
     - 158.8
   * - SFDR, model (dBc)
     - 117.9
     - 107.9
     - 90.6
     - 118.2
     - 103.8
     - 119.9
   * - Loop crossover (MHz)
     - 158
     - 124
     - 99
     - 154
     - 163
     - 238
   * - Cc2 zero of the fit (MHz)
     - 718
     - 568
     - 395
     - 605
     - 1005
     - 1237
   * - Slew rate, differential (V/us)
     - 139
     - 139
     - 105
     - 106
     - 196
     - 187

The model's static error from the DC transfer is most of its hold error, and
the model reads 0.0014 to 0.0064 % FS below the step bench. Its slewing is
faster than the transistors', so the errors at 10 and 14 ns are about half
of the step bench's where slewing lasts longest (ss, 125 C).

11. Device ratings and junctions
--------------------------------

The 1.8 V devices are rated to 1.95 V between any two terminals and to a
forward body bias of 0.3 V (Ocosh datasheet, section 4). Three own rows
hold every transistor of the whole circuit to those ratings.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Row
     - Limit
     - What it reads
   * - device_stress
     - 1.95 V
     - Largest voltage between any two of the four terminals of any MOS
       device over the step run, at every corner
   * - device_stress_tone
     - 1.95 V
     - The same at ff_cold with a 20 mV, 5 MHz tone on VDD, whose crests
       fall on rising CLK edges (50 ns + k * 200 ns) and, in a second run,
       on falling ones (75 ns + k * 200 ns)
   * - junction_forward
     - 0.3 V
     - Largest forward bias of any junction over the step run, at every
       corner
   * - junction_forward_powerup
     - 0.3 V
     - The same over the power-up run from the time VDD reaches 1.71 V, at
       every corner and both ramp times

The junctions are body to source and body to drain of every MOS, the n-well
of every PMOS to the substrate, the isolated p-well of every NMOS whose body
is not the substrate to its deep n-well, and every well diode of the
netlist. Every deep n-well of the IP is on VDD. The limit is the rated
forward body bias. Beyond it the parasitic bipolars of the wells, which the
models do not hold, inject into the substrate beside the amplifier.

``benches/stress.py`` reads the deck as the sign-off runs it (``run.sp``
and the cells it includes, the merged extraction of the ota among them),
expands every subcircuit and lists each MOS device and well diode with its
nets as ngspice names them. The step and powerup decks source that list
through ``benches/stress.inc`` before their transient, save those nets and
write them to ``stress.raw``, which the same script reads back as the
bench's post script. A block that is drawn later is read from its own
extraction with no list to edit. The kit's standard cells of ctrl are left
out. Their netlists carry no junction areas, and inner nodes of their
flip-flops swing past the rails at clock edges in simulation, so the cells
are not claimed within the rating (Ocosh datasheet, section 1). Their ports
are read wherever a device of the IP touches them.

In the CI run device_stress reads 1.749 to 1.928 V over the corners,
worst at ff_cold, and device_stress_tone 1.943 and 1.946 V with the crests
on rising and on falling edges. junction_forward reads 0.260 to 0.285 V and
junction_forward_powerup 0.259 to 0.289 V, both set by the top-plate
switch, whose well ties leave the least margin.

The powerup run also prints ramp_junction_ua, the largest forward junction
current of any MOS junction while VDD ramps up to 1.71 V, and the own row
ramp_junction_current holds it to 10 uA, which it meets with at most
1.80 uA (ff_hot, 10 ns ramp, CI run). Some junctions must conduct then,
because a well or plate that trails VDD is charged through them. The well
diodes are left out of the current, because in a transient ngspice's diode
current carries the junction's charging current too, and they are read by
their forward bias alone.

12. Simulation cost
-------------------

The sign-off simulates every bench at every corner, and the CI job must
end within 30 minutes on 8 cores and within 12,000 CPU seconds, so that a
machine with 2 cores still finishes inside CI's 120-minute limit.
``.ci/run`` prints the job's wall time, the CPU time of every process that
it waited for, and the ngspice analysis time of every run and bench
(``tools/cputime.py``). The table below gives the ngspice runs and CPU
seconds of each bench in the CI run of this revision, the runs of the
planted faults counted apart, and a budget for each. The budgets leave room for the next pieces
of work, which add power-up runs with PD held low, the input common-mode
and duty runs, and three more drawn blocks in every whole-circuit bench.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18

   * - Bench
     - Runs
     - CPU s (CI run)
     - Budget (CPU s)
   * - step
     - 7
     - 446
     - 600
   * - powerup
     - 10
     - 619
     - 1,400
   * - step_offset
     - 48
     - 1,806
     - 1,900
   * - rej_vdd
     - 16
     - 885
     - 950
   * - rej_gnd
     - 16
     - 1,072
     - 1,150
   * - sfdr
     - 1
     - 556
     - 600
   * - cm_kick
     - 5
     - 168
     - 200
   * - hold_loop
     - 15
     - 682
     - 750
   * - ota_ol
     - 5
     - 183
     - 200
   * - cm_loop
     - 5
     - 346
     - 380
   * - ctrl_gates
     - 5
     - 70
     - 80
   * - model
     - 40
     - 786
     - 900
   * - faults (runs of the planted faults)
     - 30
     - 1,007
     - 1,150
   * - new benches of the next pieces of work
     -
     -
     - 1,000
   * - outside ngspice (flow, logic, layout, checks, tests)
     -
     - 605
     - 700
   * - whole CI job
     -
     - 9,232
     - 11,960

The CI run took 1,387 s (23 minutes) on 8 cores and 9,232 CPU seconds in
all, against 54 minutes and about 21,600 CPU seconds before the fingers of
the ota were merged. The budgets add up to 11,960 CPU seconds. The
analysis time of the ngspice runs is 8,627 seconds. The rest is the flow
and the logic benches, the layout, its DRC, LVS and extraction, the tests
and the package installs, which ``tools/cputime.py`` does not see.

13. Known limitations
---------------------

The step bench's judged holds and every other whole-circuit record begin
after RDY, 14 rising CLK edges after PD falls. At clocks below about 10 MHz
RDY rises later than 1.5 us after the supply is up, so the startup row's
sample, which the specification places 1.5 us after the supply, is not
valid there and only the holds after RDY are.

The hold noise meets its limit only as an estimate from .noise on the
schematic's and the extraction's devices, because ngspice has no periodic
noise analysis. The model's slewing is faster than the transistors', so its
errors at 10 and 14 ns are about half of the step bench's at ss_hot.

The output offset (about 2.0 mV rms at tt) is not trimmed.

The device ratings are met with little margin: device_stress_tone reads
1.946 V against 1.95 V at ff_cold, and the junction rows 0.289 V against
0.3 V, set by the top-plate switch's well ties. Both are read from
simulations, which carry no parasitic bipolar and, for ctrl's standard
cells, no junction areas, so those cells are left out of the rows. No bench
of the sign-off raises PD while the circuit runs. A copy of the step deck
that did, run outside the sign-off, read 1.948 V at most (Ocosh design
failures, section 42).

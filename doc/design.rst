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
   * - ocosh
     - ``netlist/ocosh.spice``
     - Top level: Cs, top-plate switches, flip gates, output reset, VCM
       decoupling, wire loads and the block instances

Every circuit is hand-written SPICE, sized from the gm/ID, inverter and
switch tables in ``char/tables`` (Sizing tables, sections 1 to 3), with the
reason for each size beside the device.

2. Hold amplifier
-----------------

2.1 First stage
~~~~~~~~~~~~~~~

The input pair is ``nfet_01v8_lvt`` at L = 0.25 um, 64 um wide, at gm/ID 18
and 0.2 mA a side (3.6 mS). The lvt devices keep the tail node above 0.2 V
with the input at 0.9 V at ss_cold. The 0.4 mA tail is cascoded, which cuts
its output conductance 15 times. The PMOS folding sources run at gm/ID 6 with
L = 0.8 um for noise, and the PMOS cascodes are lvt for headroom. The NMOS
cascodes are ``nfet_01v8_lvt`` at L = 0.15 um and 150 um wide, at gm/ID 20,
for 10 mS each. The sinks below them run at gm/ID 5 with L = 2 um. A quarter
of the sink current is the first-stage CM loop's share.

The first-stage CM loop senses XP and XN on the gates of a ``pfet_01v8_lvt``
pair against a replica level VREFX, and steers its tail into a diode that
drives the CM share of the sinks through a mirror of ratio 1.9. A PMOS sense
pair fits between 0.45 and 0.8 V at ss_cold, where an NMOS pair has no room
for its tail.

2.2 Second stage and output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each side is an ``nfet_01v8_lvt`` common-source device at L = 0.35 um with
0.7 mA. Both sides share a tail sink of 1.4 mA, so the second stage has no
common-mode gain from the first-stage outputs (section 6.3). The PMOS loads
are driven by CMC from the switched-capacitor CMFB, so a rise of the output
CM lowers the load current and the loop is negative through one stage. VBCM,
the CMC level at balance, comes from a replica of the second-stage tail and
load.

The CMFB senses OUTP and OUTN on 0.3 pF capacitors to CMC. Two 0.45 pF
refresh capacitors are charged to VCM - VBCM in P1 and placed across the sense
capacitors in P2, which leaves 40 % of a CM error after each cycle. While PARK
is high the sense capacitors are held at VCM - VBCM and CMC at VBCM. Its
switches are lvt transmission gates with their bodies on the driven side.

2.3 Hybrid compensation
~~~~~~~~~~~~~~~~~~~~~~~

Cc2 is 2 pF a side (two 1 pF MIM capacitors) from each output to the source of
the NMOS cascode of the branch that drives it (SP to OUTP, SN to OUTN). The
cascode source is a low-impedance node, so Cc2 feeds the output current back
without the right-half-plane zero of plain Miller compensation. Cc1, 0.25 pF
from each first-stage output to its own output, splits the complex pole pair
that the cascode node leaves.

The Cc2 path has a left-half-plane zero at gmc / (2 pi Cc2), where gmc is the
NMOS cascode's transconductance. The zero stays in the closed loop, and a
zero close to the loop crossover leaves a slow pole carrying much of the step.
The cascode's 10 mS puts the zero at 0.74 GHz at tt, 3.2 to 4.0 times the
loop crossover over the corners.

2.4 Resets in track
~~~~~~~~~~~~~~~~~~~

The output reset (lvt NMOS and PMOS, about 0.8 kohm at ss_cold) joins OUTP and
OUTN while P1E is high. Joining the outputs alone does not reset a two-stage
amplifier, because the first-stage outputs float and the charge on Cc1 and
Cc2 holds the difference. An lvt NMOS inside the ota, 24 um wide with its
body on XN, therefore also joins XP and XN while P1E is high. The second
stage turns this switch's resistance into a Miller capacitance on the
outputs, so it is made wide enough that the outputs are within 0.2 mV of each
other when P1E falls. Each hold then starts from a zero differential output,
and the amplifier slews only the 0.3 V a side of a full-scale step.

3. Sampling network
-------------------

The input switch (bootsw) is an ``nfet_01v8`` 20 um wide at L = 0.15 um, about
41 ohm at ss_cold over 0.6 to 1.2 V. Its boost capacitor is 0.5 pF, 16 times
the switch gate. The boosted gate reaches VDD plus the input, about 3.1 V at
ff_cold, so every device with a terminal on the gate or on the boost
capacitor's top plate sits in a well of its own: the NMOS devices in isolated
p-wells tied to their sources or to the bottom plate, the PMOS devices with
their n-wells on the top plate. The gate is discharged through a cascode
whose gate is at VDD, and a clamp holds the bottom plate at VSS until the gate
is up.

The other switches pass mid-rail levels and are lvt devices with their bodies
tied to a terminal, sized at ss_cold for the resistances below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Switch
     - Devices
     - Ron at ss_cold
     - Required
   * - Input
     - bootstrapped ``nfet_01v8``, W = 20 um
     - 41 ohm
     - 60 ohm
   * - Flip
     - lvt NMOS 24 um, lvt PMOS 48 um, bodies on OUT in hold
     - 180 ohm
     - 200 ohm
   * - Top plate
     - lvt NMOS 4 um, body on its terminals in track
     - 1.1 kohm
     - 2 kohm
   * - Output reset
     - lvt NMOS 5 um, lvt PMOS 5 um
     - 0.8 kohm
     - 1 kohm

The resistances are the sizing targets, read from the switch tables. The
crossing run that sweeps each switch over its signal range in the whole
circuit has not been run yet.

The phases come from clkgen, built from static CMOS gates. P1E falls first
and opens the top-plate switches and both resets, which fixes the sampled
charge. P1 follows 0.22 to 0.34 ns later and opens the input switches. P2
rises after a non-overlap of at least 0.55 ns at ff_cold. PD parks clkgen with
P1 low, P1E high, P2 low and PARK high.

4. Bias
-------

The bias generator is a constant-gm reference with a 4.8 kohm ``res_high_po``
resistor and L = 2 um mirrors. A weak PMOS start-up pulls the mirror gate down
until the NMOS diode conducts. PD high turns every branch off. IBIAS was
25 uA at tt and 15.6 uA at ss_cold in operating-point runs of the ota_ol
bench outside the sign-off, inside the 20 uA +-30 % target. The ota takes
IBIAS on an NMOS diode and makes its own bias levels, each replica at the
finger width of the device it copies. The bias starts about 15 ns after PD
falls, and the ota's own levels settle about 100 ns later.

5. Performance
--------------

The figures below come from the sign-off run of ``signoff/ocosh.toml`` in CI
for this revision, at every corner of the specification, on the schematic
with estimated wire loads. Nothing is extracted yet. The README carries the
full table of rows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DC gain (dB), ota_ol
     - 82.8
     - 78.3
     - 82.1
     - 83.7
   * - Hold loop phase margin (deg), hold_loop
     - 81.3
     - 82.7
     - 85.9
     - 80.5
   * - Hold loop crossover (MHz), hold_loop
     - 213
     - 161
     - 137
     - 267
   * - Compensation zero over crossover, hold_loop
     - 3.46
     - 3.58
     - 4.03
     - 3.20
   * - Worse CM loop phase margin (deg), cm_loop
     - 57.1
     - 57.2
     - 59.4
     - 58.2
   * - Amplifier supply current (mA), ota_ol
     - 3.02
     - 3.03
     - 1.74
     - 2.97
   * - Hold error, 18 to 24.5 ns (%FS), step
     - 0.0058
     - 0.0088
     - 0.0056
     - 0.0050
   * - Error at 10 ns (%FS), step
     - 0.0032
     - 0.031
     - 1.19
     - 0.0042
   * - Switch stress (V), step
     - 1.856
     - 1.764
     - 1.779
     - 1.944

The hold error at ss_cold is 1.19 % FS at 10 ns and 0.039 % FS at 14 ns. The
slow settling there comes from the smaller crossover (137 MHz) and the lower
bias current, which lengthens the slew, and it is inside the 18 ns window
with margin. The switch stress at ff_cold is set by the delayed discharge
device of bootsw (XMDLY, drain to gate) and leaves 6 mV to the 1.95 V rating.
At tt the whole circuit takes 5.65 mW, and the SFDR of a 64-sample record
near Nyquist is 100.2 dBc.

6. Changes from the 0.15 um, 1.35 V design
------------------------------------------

The amplifier is carried over from a 0.15 um design at 1.35 V, which reached
75 dB, 350 MHz and 55 degrees into 3.5 pF at 4 mW. The changes for SKY130
and their reasons are given below.

6.1 Supply, devices and bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply is 1.8 V, and the cascodes are kept, because SKY130's intrinsic
gain at short L is lower. Current sources run at L = 0.5 to 2 um. The
crossover target is 200 MHz instead of 350 MHz, because settling to 10 bits in
18 ns needs less bandwidth than the source design's pipeline did.

6.2 Compensation
~~~~~~~~~~~~~~~~

Cc2 is 2 pF instead of 250 fF. With a 1 pF load the hold noise at 125 C, not
stability, sets its size, and the input pair's gm was scaled to keep the loop
crossover. Cc2 sits on the NMOS cascode source (the N side) and not on the
PMOS folding node, because the folding node also carries the input pair's
drains and PMOS devices two to three times as wide, which would put a
low-frequency pole and a slow zero into the Cc2 path. The N-side cascode is
wide and at gm/ID 20, so that the compensation zero stays at three times the
loop crossover or more.

6.3 Common mode
~~~~~~~~~~~~~~~

The output CMFB drives the second-stage loads, and the first stage has a
continuous-time CM loop of its own. A capacitive sense driving the first-stage
sinks would be positive feedback through the inverting second stage. The
second stage also has a tail of its own: in hold the output common mode
returns through the flipped Cs to the input pair, and without the tail this
path closed a third, positive CM loop that latched the holds.

6.4 Switches and resets
~~~~~~~~~~~~~~~~~~~~~~~

The input switches are bootstrapped in switched isolated p-wells so that no
terminal pair exceeds 1.95 V, and the mid-rail switches are lvt devices with
their bodies on a terminal, because SKY130's thresholds at ss and -40 C leave
ordinary devices off at 0.9 V. The first-stage reset inside the ota (new port
P1E) is new, for the reason given in section 2.4.

7. Known limitations
--------------------

The hold noise is estimated at about 274 uV rms at 125 C against the
specification's 250 uV (Ocosh design review, CR-3). The .noise run at the end
of the hold_loop bench gives 246 uV at ss_hot for the amplifier, switches and
bias in hold, and the kT/C noise sampled onto Cs adds about 121 uV. The model
that will carry the noise row is not built yet.

PARK falls together with PD while the ota's bias levels are still settling,
about 100 ns after the bias starts, so the CMFB starts with a wrong charge
that its refresh removes over about ten cycles. The step bench's judged holds
show up to 68 mV of output CM error for this reason. The power-up sequencer,
which holds clkgen parked for eight cycles after the bias is enabled, is not
built yet.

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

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

PARK fell together with PD, about 120 ns before the amplifier bias and VBCM
were valid, so the sense capacitors were parked against a wrong VBCM and the
output common mode came up 0.7 V low. The refresh capacitors were raised from
0.15 to 0.45 pF against the 0.3 pF sense capacitors, which leaves 40 % of a
common-mode error after each cycle. The first judged sample of the step bench
still shows 32 to 65 mV, so PARK must outlast the bias start-up.


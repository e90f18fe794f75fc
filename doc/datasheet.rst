.. ==========================================================================
.. datasheet.rst  Ocosh track-and-hold datasheet
.. ==========================================================================

Ocosh datasheet
===============

1. Design
---------

Ocosh is a 10-bit, 20 MS/s fully differential flip-around track-and-hold for
the ADC front end of an industrial sensor chip. It is built in SKY130 from
1.8 V devices only and works from 1.71 to 1.89 V and -40 to 125 C. Full scale
(FS) is 1.2 Vpp differential, so 0.1 % FS is 1.2 mV.

Each side samples its input onto a 1 pF MIM capacitor through a bootstrapped
NMOS switch while CLK is high, with the top plate held at VCM. The sample is
taken at the falling edge of CLK. In hold the same capacitor is flipped around
the hold amplifier, so the gain is one whatever the capacitor matching. The
hold amplifier is a folded-cascode first stage and a class-A second stage
with hybrid compensation: Cc2 runs from each output to the low-impedance
source of the NMOS cascode, and a small Miller capacitor Cc1 across each
second stage splits the complex pole pair. Each output drives a 1 pF load.

The main features are listed below.

- Hold error below 0.1 % FS from 18 to 24.5 ns after a full-scale step, at
  every corner, with the output offset (section 6) excluded.
- Bootstrapped input switches in switched isolated p-wells, and no terminal
  pair of any device of the blocks other than ctrl beyond the 1.95 V rating
  of the 1.8 V devices (section 4). ctrl's standard cells are not within
  it, because an inner node of a flip-flop swings past the rails at clock
  edges.
- Switched-capacitor output CMFB and a continuous-time first-stage CM loop.
- Constant-gm and threshold bias references with their own start-up.
- A power-up sequencer (ctrl) that enables the bias first, releases the
  clocks a fixed number of cycles later and raises RDY once the held samples
  are valid.
- No trim.

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - ota
     - Hold amplifier with hybrid compensation, first-stage CM loop and
       first-stage reset, drawn and simulated from its extracted layout
   * - cmfb
     - Switched-capacitor output CMFB with a PARK preset
   * - bias
     - Constant-gm and threshold references, enabled by EN_BIAS
   * - bootsw
     - Bootstrapped input switch, one a side
   * - clkgen
     - Non-overlapping P1, P1E, P2, their complements and PARK, released by RUN
   * - ctrl
     - Power-up sequencer, SystemVerilog placed and routed on sky130hd
       standard cells

The circuit is described in *Ocosh circuit design* and the sequencer in
*Ocosh power-up sequencer*. The drawn hold amplifier is shown below.

.. figure:: ota_layout.png
   :width: 60 %

   The ota layout, 175 by 205 um, drawn by the layout script and rendered
   from its GDS in KLayout by the snapshot script (drawn layout, not a
   simulation).

2. Pins
-------

The pins of the top level are listed below in the order of the ocosh
subcircuit. Every logic pin is 1.8 V CMOS.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - supply
     - Ground, also the substrate
   * - INP
     - input
     - Positive input, VCM +-0.3 V
   * - INN
     - input
     - Negative input, VCM +-0.3 V
   * - VCM
     - input
     - Common-mode reference, 0.9 V, decoupled on chip by 2.2 pF
   * - CLK
     - input
     - Sample clock, 1 to 20 MHz, high for track. The sample is taken at
       its falling edge.
   * - PD
     - input
     - Power-down, active high and asynchronous. High turns the bias off,
       parks the phases and clears RDY. PD must be high while VDD ramps and
       until VDD is within its range. ctrl has no power-on reset, so with PD
       low at power-up RDY can be high before the held samples are valid.
   * - OUTP
     - output
     - Positive held output, 1 pF load
   * - OUTN
     - output
     - Negative held output, 1 pF load
   * - RDY
     - output
     - High when the held samples are valid, driven straight from a
       flip-flop of ctrl

3. Timing
---------

3.1 Sample period
~~~~~~~~~~~~~~~~~

One period is laid out below, with t0 at the falling edge of CLK. The times
of the phase edges are the design targets of clkgen, and the hold window is
the one that the hold_error row judges. The next stage must sample OUTP and
OUTN inside the hold window.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time after t0 (ns)
     - Event
   * - 0
     - CLK falls
   * - 0.5 at most
     - P1E falls and opens the top-plate switches and both resets, so the
       sample is taken
   * - 0.2 to 0.4 later
     - P1 falls and opens the input switches
   * - 0.3 or more later
     - P2 rises, and the amplifier slews and settles
   * - 18 to 24.5
     - Hold window, in which the hold error less the offset is below
       0.1 % FS
   * - 25
     - CLK rises and P2 falls, then P1 and P1E rise after the non-overlap,
       which leaves about 24 ns of track

The phases are drawn below for one period at 20 MHz. The edges near t0 and
25 ns are spread out to be seen, and the rest is to scale.

::

   CLK     ----------\_______________________________________/------------------------------------------
   P1E     -----------\________________________________________/----------------------------------------
   P1      ------------\_______________________________________/----------------------------------------
   P2      ______________/-----------------------------------\__________________________________________
   window                                         [=========]
   ns                0                            18         25                                      50

RDY changes only at a rising edge of CLK, after power-up (section 3.2), and
falls at once when PD is asserted.

3.2 Power-up sequence
~~~~~~~~~~~~~~~~~~~~~

Every register of ctrl clocks on the rising edge of CLK. After PD falls,
EN_BIAS, RUN and RDY rise at the rising CLK edges counted below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Output
     - Rising edge after PD falls
     - Effect
   * - EN_BIAS
     - 2
     - The bias starts. Two edges pass the PD release through the
       synchroniser.
   * - RUN
     - 12
     - clkgen leaves its park state and PARK falls, 10 cycles after EN_BIAS
       (500 ns at 20 MHz)
   * - RDY
     - 14
     - Held samples are valid, 2 cycles after RUN

The sequence is drawn below at 20 MHz, with PD released 30 ns after the
start as in the step testbench. The edge row counts rising CLK edges after
PD falls, and P1, P1E and P2 are shown at clkgen's outputs.

::

   CLK      ---\__/--\__/--\__/-- ... ___/--\__/--\__/--\__/--\__/--\_
   PD       ----\________________ ... ________________________________
   EN_BIAS  ____________/-------- ... --------------------------------
   RUN      _____________________ ... _________/----------------------
   P1, P1E  --------------------- ... ------------\__/--\__/--\__/--\_
   P2       _____________________ ... ____________/--\__/--\__/--\__/-
   RDY      _____________________ ... _____________________/----------
   edge           1     2     3          11    12    13    14    15
   ns             50    100   150        550   600         700

The first hold after RDY starts at the falling CLK edge at 725 ns.

4. Absolute maximum ratings
---------------------------

The ratings below are those of the 1.8 V devices, which the block uses
throughout. A device is rated to 1.95 V between any two of its terminals
and to a body bias from +0.3 V forward to 1.95 V reverse (SkyWater SKY130
PDK documentation, Device Details, sections 1.8V NMOS FET and 1.8V PMOS FET,
operating voltages where the SPICE models are valid). The pins take no
more than the devices behind them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Parameter
     - Min
     - Max
     - Note
   * - VDD to VSS
     - -0.3 V
     - 1.95 V
     - 1.89 V in operation
   * - INP, INN, VCM, CLK, PD
     - VSS - 0.3 V
     - VDD + 0.3 V
     - and at most 1.95 V above VSS
   * - Any two terminals of an inner device
     -
     - 1.95 V
     - including boosted nodes, row device_stress
   * - Forward bias of any junction
     -
     - 0.3 V
     - in operation, row junction_forward
   * - Temperature in operation
     - -40 C
     - 125 C
     -

The own rows device_stress and junction_forward check the two inner
ratings on every transistor and well diode of the simulated circuit over
the step run at every corner, and device_stress_tone repeats the first at
ff_cold with a 20 mV, 5 MHz tone on VDD, its crests on rising and, in a
second run, on falling CLK edges. The kit's standard cells of ctrl
are left out of both rows (Ocosh circuit design, section 11). The input
pins were driven only within their operating ranges, so the pin ratings
are those of the devices and were not simulated beyond them.

5. Electrical characteristics
-----------------------------

The conditions are the five corners of the specification, listed below. The
passives are the PDK's high or low resistor and capacitor corners. A row
that names other conditions (125 C for the noise estimate, the ramp time of
the power-up test, the tone of the rejection tests, mismatch samples) runs
each of them at each of its corners. Note that at 125 C ff_cold runs the same
conditions as ff_hot, and ss_cold the same as ss_hot, so a tie between them
is named by the first in the run's order.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
   * - ff_hot
     - ff
     - 1.89
     - 125
     - low

The table below holds every row of the specification and the project's own
rows (marked own), each with the specification's limit or the project's own.
It is generated from one sign-off run, named in its first lines and in the
Run column, by the characteristics script (``make characteristics``). The
worst value is the largest for a row with an upper limit and the smallest for
a row with a lower limit. For a row with both limits it is the value farthest
outside or nearest to either limit, and the Worst at column names that limit.
The typical value is the tt value, or the range of the tt values where the row
runs several conditions or mismatch samples at tt. A row with no figure in
the run is printed as not measured.

The Source column says what was simulated. The whole-circuit testbenches run
the ota from its capacitance-only extraction and every other block from its
schematic with estimated wire loads, and ctrl in transistors from the gate
netlist of the flow's synthesis. ctrl's own timing rows come from the
testbench of its gate netlist, its logic rows from the RTL and its flow rows
from the routed layout. The model rows (noise, model_agreement, sfdr_model)
come from the Python model of error, settling and noise.

.. include:: characteristics.inc

The drawn ota is also signed off alone. In the same CI run its DRC (KLayout
and Magic), LVS (netgen) and extraction passed, and its own row ota_dc_gain
read 75.4 dB at worst (ff_hot, 20 uA testbench bias) against 66 dB. The cell
is 175 by 205 um (35,864 um2) with 3,813 fF of wiring capacitance.

6. Output offset over mismatch
------------------------------

The output offset is not trimmed. The step_offset testbench settles two
300 ns holds at -FS/2 and +FS/2 and takes the mean of the two settled errors
as the offset. The figures below come from 32 fixed-seed mismatch samples
at tt and eight at ss_cold and ff_hot, in the CI run, with the ota
extracted and ctrl in the circuit (Ocosh circuit design, section 6).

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

The offset's three sigma about the mean at tt spans -5.3 to +6.5 mV, about
0.5 % FS. The hold error of section 5 excludes the offset, because the
hold_error row runs without mismatch, so a held output differs from its
sampled input by the offset plus at most that hold error. The hold error
less the offset is the own row hold_error_nooffset.

7. Power-up and power-down
--------------------------

7.1 Power-down
~~~~~~~~~~~~~~

While PD is high every register of ctrl is cleared, so EN_BIAS, RUN and RDY
are low. The bias takes its power-down from the inverse of EN_BIAS and turns
every branch off. clkgen takes its power-down from the inverse of RUN and
parks the phases with P1 low, P1E high, P2 low and PARK high. The output
reset then joins OUTP and OUTN, and the CMFB holds its sense capacitors at
VCM - VBCM, so the loop starts balanced when the clocks are released. PD acts
at once, asynchronously, and RDY falls with it.

7.2 Power-up
~~~~~~~~~~~~

PD must be high while VDD ramps and until VDD is within its range. ctrl has
no power-on reset, so with PD low at power-up RDY can be high before the
held samples are valid.

After VDD is up, PD is released. Its fall passes a two-stage synchroniser,
whose second stage is EN_BIAS, so EN_BIAS rises at the second rising CLK edge.
A PD edge close to a clock edge can shift the whole sequence by one cycle but
cannot upset the count. The bias and the ota's internal levels settle with
the phases still parked. RUN rises 10 cycles after EN_BIAS and releases
clkgen and PARK at a rising CLK edge, so the clocks begin with a whole track
phase. RDY rises 2 cycles after RUN, at the 14th rising CLK edge after PD
falls, which is 650 to 700 ns after PD falls at 20 MHz.

The first valid hold starts at the first falling CLK edge after RDY rises,
and its output is valid in the hold window of section 3.1. The step, sfdr,
power-up and rejection testbenches judge only holds that start after RDY.
With the clocks parked, the ota's VBCM settled to 0.1 mV of its final level
459 ns after EN_BIAS at ss_hot, the slowest corner, and the bias current
within 190 ns at every corner, which set RUN at 10 cycles (500 ns at
20 MHz). Those runs predate the rework of the bias start-up (Ocosh design
failures, section 32) and were not made again, and the first holds after
RDY meet their rows at every corner with the present start-up (rows
ready_hold_error and ready_cm_error, CI run).

7.3 Clock range
~~~~~~~~~~~~~~~

CLK may run from 1 to 20 MHz. The sequence is counted in clock cycles, so
the time from EN_BIAS to RUN grows as the clock slows (500 ns at 20 MHz and
10 us at 1 MHz) and is never shorter than the settling that it covers. RDY
therefore keeps its meaning over the whole range. The powerup testbench was
run once at 1 MHz, on an earlier revision before the bias start-up rework
and not again since (ss_hot, tramp 10 ns, ``signoff sim`` with period 1 us,
ota extracted, ctrl in transistors): RDY rose 13.94 us after PD fell, and
the first hold after it was within 0.0065 % FS with 11.3 mV of output CM
error. At that clock the startup row's sample, 1.5 us after the supply is
up, comes before RDY and is not valid (50 % FS in that run). Below about
10 MHz only the holds after RDY are valid.

7.4 Power-up record
~~~~~~~~~~~~~~~~~~~

The curve below is the powerup testbench at tt with a 10 ns supply ramp from
0 V, every node at 0 V at the start, and PD released 50 ns after the ramp.
It shows VDD, EN_BIAS, RUN and RDY and the two outputs. Before RUN the
outputs are joined by the output reset and held on VCM by the CMFB's park
gates, and they dip by about 0.2 V while the bias starts. Once the phases
run, the outputs follow the full-scale square-wave input.

The figures of the same run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (powerup, tt, tramp 10 ns)
     - Value
   * - RDY after PD falls
     - 690.4 ns
   * - Hold error of the first hold after RDY
     - 0.0066 % FS
   * - Output CM error in that hold
     - 7.0 mV
   * - Hold error of the first hold 1.5 us after VDD is up (startup row)
     - 0.0062 % FS

In the step runs of the same CI run, RDY rose 670.3 to 670.6 ns after PD
fell at every corner, and the output CM error in the three judged holds
after RDY was 1.3 to 12.2 mV. In the CI run of the circuit before ctrl was
added, which released the clocks together with the bias, it was up to
50.3 mV.

.. figure:: powerup.png
   :width: 90 %

   Power-up at tt, tramp 10 ns (powerup testbench, CI run, ota extracted
   with capacitance only, other blocks on the schematic, ctrl in
   transistors from its gate netlist).

8. Typical curves
-----------------

8.1 Step settling
~~~~~~~~~~~~~~~~~

The curve below shows the held output less the sampled input over the three
judged holds of the step testbench, the first three after RDY, at every
corner. Each hold follows a 1.2 V differential step, and the grey bands are
the hold windows. The dashed lines are the 0.1 % FS limit. Only the holds are
drawn, because the error has no meaning in track.

.. figure:: step_settling.png
   :width: 90 %

   Hold error against time at every corner (step testbench, CI run, ota
   extracted with capacitance only, other blocks on the schematic, ctrl in
   transistors).

The hold errors of the CI run are listed below. They are the hold_error
figure of each corner, with ctrl in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (step)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Hold error, 18 to 24.5 ns (% FS)
     - 0.0075
     - 0.0201
     - 0.0063
     - 0.0082
     - 0.0143
   * - Error at 10 ns (% FS)
     - 0.095
     - 1.56
     - 0.372
     - 0.0083
     - 0.0274
   * - Switch stress (V)
     - 1.8307
     - 1.7493
     - 1.7443
     - 1.9222
     - 1.9234

8.2 Held-output spectrum
~~~~~~~~~~~~~~~~~~~~~~~~

The spectrum below is taken from the 64 held samples of the sfdr testbench
at tt, read 18 ns after each hold edge, with a full-scale sine at 31/64 of
20 MS/s. The dashed line is the specification's 60 dBc. The run gave
97.3 dBc, with the largest spur in bin 29, and 7.67 mW of supply power over
the record.

.. figure:: sfdr_spectrum.png
   :width: 90 %

   Held-output spectrum at tt, no window (sfdr testbench, CI run, ota
   extracted with capacitance only, other blocks on the schematic, ctrl in
   transistors).

8.3 Hold noise density
~~~~~~~~~~~~~~~~~~~~~~

The density below is the differential output noise of the hold
configuration from .noise at tt (27 C, 1.8 V) and at ss_hot (125 C,
1.71 V). The noise estimate integrates it from 1 MHz (dashed line), because
the top plates are reset in every track, and adds the sampled 2kT/(beta Cs)
(Ocosh circuit design, section 5). ngspice has no periodic noise analysis,
so this is an estimate.

The curves integrate from 1 MHz to 145 uV at tt and 172 uV at ss_hot. With
the sampled 2kT/(beta Cs) the estimate is 176.5 uV at tt and 203.3 uV at
ss_hot (noise_estimate, CI run).

.. figure:: hold_noise.png
   :width: 90 %

   Hold noise density at tt and ss_hot (hold_loop testbench, .noise, CI
   run, ota extracted with capacitance only, other blocks on the
   schematic).

9. Not simulated
----------------

The items below were not simulated, or are not yet judged, for the reasons
given.

- The noise rows are estimates from .noise and kT/C, not a periodic noise
  analysis, which ngspice does not have. The model's SFDR leaves out charge
  injection, clock feedthrough and the CMFB, so it is an upper bound.
- cmfb, bias, bootsw, clkgen and the top level are not drawn. They are
  simulated from the schematic with estimated wire loads, and only the ota
  is extracted, with capacitance only.
- ctrl is placed and routed, but the whole-circuit testbenches simulate its
  gate netlist without the routing parasitics. The flow times ctrl at ss,
  100 C, 1.60 V and at ff, -40 C, 1.95 V, because the PDK holds no Liberty at
  125 C.
- SFDR and power are judged at tt only, as the specification sets them, and
  the rejection rows at tt with eight mismatch samples. Records longer than
  64 samples are left to the model.
- The crossings outside the five corners (Ocosh crossings) are run outside
  CI with ``make crossings``, each block's shortest testbench once, with
  ctrl in the whole circuit. In the run of this revision no row that those
  testbenches judge was missed at a crossing. The device stress reads at
  most 1.946 V and the forward junction bias at most 0.297 V, both at ff
  with high passives and 1.89 V, against 1.95 and 0.3 V. The crossings are
  not part of the sign-off.
- The clock range is judged at 20 MHz by every row and at 1 MHz by one
  power-up run (section 7.3). Other clock rates were not simulated.
- The output offset is not trimmed (section 6).
- No testbench of the sign-off raises PD while the circuit runs. A copy of
  the step testbench that did, in a hold at ff_cold, met the device ratings
  (Ocosh design failures, section 42).
- The device-rating rows leave out ctrl's standard cells, whose PDK
  netlists carry no junction areas, and the models hold no parasitic
  bipolar, so substrate injection from a forward junction is not simulated
  (section 4).

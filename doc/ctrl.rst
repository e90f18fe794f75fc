.. ==========================================================================
.. ctrl.rst  power-up sequencer, design and verification
.. ==========================================================================

Ocosh power-up sequencer
========================

1. Design
---------

The sequencer ctrl starts the track-and-hold after power-down. The bias is
enabled first, and the clock generator and the CMFB are released a fixed
number of cycles later, once the bias and the common mode have settled. RDY
then tells the next stage that the held samples are valid. Every register
clocks on the rising edge of CLK, which starts a track phase, so the
released clock generator begins with a whole track phase. CLK may run from
1 to 20 MHz.

The ports are listed below. All are 1.8 V logic.

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
CLK       input      sample clock, high for track
PD        input      power-down, active high, asynchronous
EN_BIAS   output     bias enable; the bias takes its power-down from its inverse
RUN       output     clock enable; clkgen and the CMFB's PARK take theirs from its inverse
RDY       output     held samples valid
========  =========  ====================================================

PD clears every register at once, so EN_BIAS, RUN and RDY fall together
while PD is high. The release of PD passes a two-stage synchroniser, whose
second stage is EN_BIAS, so a PD edge close to a clock edge can shift the
whole sequence by one cycle but cannot upset the count. Only the first stage
has D unlike Q when PD is released.

The registers are listed below, with the rising CLK edges after PD falls at
which each output rises.

=============  =====  ======================================================
Register       Bits   Function
=============  =====  ======================================================
release_sync   2      PD release synchroniser; the second bit is EN_BIAS
count          4      cycles since EN_BIAS rose, held at RUN_CYCLES + 2
RUN            1      rises RUN_CYCLES edges after EN_BIAS (edge 12)
RDY            1      rises exactly 2 edges after RUN (edge 14)
=============  =====  ======================================================

RUN_CYCLES is the parameter of ``rtl/ctrl.sv`` and is 10, which is 500 ns
at 20 MHz. It is set from the start-up of the bias with the clocks parked:
the bias current settles within 190 ns of EN_BIAS at every corner, and the
ota's VBCM, the slowest node, comes within 0.1 mV of its final level after
459 ns at ss_hot (whole circuit with the extracted ota, EN_BIAS at 100 ns and
the clocks held parked, one transient at each of tt, ss_cold and ss_hot).
At a slower clock the same count gives the bias more time. RUN_CYCLES must
be at least 8, which elaboration checks. The testbenches and the reference
model take every count from the RTL's parameters.

2. Implementation
-----------------

The RTL is placed and routed by the stock OpenROAD flow on sky130hd
(``make flow``) on a 60 by 60 um die at a 50 ns clock. The kit holds no
Liberty at 125 C, so the slow corner is ss at 100 C and 1.60 V, below the
1.71 V supply floor, and the fast corner ff at -40 C and 1.95 V. The flow
repairs hold at both corners with 0.2 ns of margin. PD is a false path,
because it is asynchronous and its release is synchronised. The outputs
carry 10 ns of output delay and 50 fF each.

The routed block holds the cells below (final netlist, fill and taps aside).

==========================  =====  ==========
Cells                       Count  Area (um2)
==========================  =====  ==========
flip-flops (dfrtp_1)        8      200
logic and inverters         30     200
clock buffers               3      41
timing repair buffers       16     160
==========================  =====  ==========

The flow's synthesis is typed out by ``tools/ctrl_spice.py`` into
``netlist/ctrl.spice`` as instances of the kit's standard cells, with VPWR
and VPB on VDD and VGND and VNB on VSS (``make ctrl-spice``). The sign-off
checks that the committed netlist equals the one the flow has just written.
The writer refuses an output that is not driven straight from a flip-flop.

3. Verification
---------------

The self-checking testbench runs ctrl against a reference model that counts
the CLK edges seen with PD low since PD last rose. It applies PD pulses from
10 ps to 500 ns, in every state of the sequence, with PD edges from 1 ns
before to 1 ns after a clock edge and in the same time step, 300 random
pulses from a fixed seed and a run at 1 MHz. Every output is compared before
and after each clock edge and after each PD rise, and an output that moves
at any other time is a failure. A PD fall in the same time step as a clock
edge may count at that edge or the next, and the model accepts either.

The results are listed below. The testbenches run with ``make -s
logic-bench`` (Icarus Verilog, zero delay), the flow with ``make flow``, and
the transistor testbench is ctrl_gates, which releases PD after a 200 ns
supply ramp and counts rising edges of a 20 MHz clock. The figures come from
the CI run of the whole sign-off, in which each of them ran once (ctrl_gates
once at each corner).

====================  =============================  ===============
Figure                Value                          Limit
====================  =============================  ===============
logic failures        0                              0
logic checks          13,318                         at least 200
reset unknowns        0                              0
route violations      0 (DRC and antenna)            0
setup slack           37.39 ns (slow)                at least 0
hold slack            0.204 ns (fast)                at least 0
PD to EN_BIAS         2 edges, every corner
EN_BIAS to RUN        10 cycles, every corner        at least 8
RUN to RDY            2 cycles, every corner         exactly 2
outputs during PD     at most 77 mV (ss_cold)        0.18 V
====================  =============================  ===============

The planted fault ``tests/faults/logic_run_early.patch`` sets RUN one cycle
early, and the logic testbench then reports 444 failures.

* ============================================================================
* clkgen.spice  non-overlapping phase generator
* ============================================================================

.subckt clkgen VDD VSS CLK PD P1 P1B P1E P1EB P2 P2B PARK

* ---- power-down and park ---------------------------------------------------
XMPDN   PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum inverter
XMPDP   PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKN   PARK  PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKP   PARK  PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the cmfb park switches and 30 fF

* ---- clock input -----------------------------------------------------------
* The CLK edges reach CLKN through the NAND's gate-drain capacitance. At
* 3 um they kicked it 46 mV past VDD at ff_cold, so the NAND is kept narrow.
XMCN1   CLKN  CLK   CN    VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND of CLK and PDB, first of four stages to P1E
XMCN2   CN    PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCNC   VSS   CN    VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MOS load, XMCN2's channel charge took CN 0.11 V below VSS when PD rose
XMCP1   CLKN  CLK   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=1.5  nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCP2   CLKN  PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- track core ------------------------------------------------------------
XMTN1   T     CLKN  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NOR with the delayed P2, wide for the CLK to P1E delay
XMTN2   T     P2D   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP1   TM    CLKN  VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um slows T, whose rise kicked EM and LM past VDD
XMTP2   T     P2D   TM    VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC    VSS   TM    VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load on the stack node

* ---- early phase P1E -------------------------------------------------------
XMEN1   P1EN  T     VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NOR with PD holds P1E high while parked
XMEN2   P1EN  PD    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP1   EM    T     VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=10   nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58  $ T outside, next to P1EN its edge kicked the node above VDD
XMEP2   P1EN  PD    EM    VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=10   nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58  $ 10 um slows P1EN, whose rise lifted P1E 37 mV at 12 um
XMEC    VSS   EM    VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MOS load on the stack node
XMEIN   P1E   P1EN  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=12   nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ about 250 fF of P1E load, most of it the first-stage reset
XMEIP   P1E   P1EN  VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=24   nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMEBN   P1EB  P1E   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1EB trails P1E by one stage, narrow for less of P1E's kick
XMEBP   P1EB  P1E   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- track phase P1 --------------------------------------------------------
* Each delay is a minimum inverter into a pair of MOS capacitors, which
* keeps its node within the rails. Long-L inverter chains were kicked up to
* 0.15 V beyond the rails by their own gate-drain capacitance.
XMD1N   TD1   T     VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ delay into MOS loads, P1 falls 0.22 to 0.34 ns after P1E
XMD1P   TD1   T     VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDCN   VSS   TD1   VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=0.7  nf=1 ad=0.20 as=0.20 pd=1.98 ps=1.98
XMDCP   VDD   TD1   VDD   VDD   sky130_fd_pr__pfet_01v8     L=1    W=0.7  nf=1 ad=0.20 as=0.20 pd=1.98 ps=1.98
XMD2N   TD    TD1   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2P   TD    TD1   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDLP   VDD   TD    VDD   VDD   sky130_fd_pr__pfet_01v8     L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load, P1N's fall pulled TD below VSS
* T leads TD, so T sits on the outer PMOS. The other order left LM floating
* when TD rose and kicked it 0.14 V above VDD.
XMLN1   P1N   T     VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR of T and its delay, so P1 rises with P1E
XMLN2   P1N   TD    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP1   LM    T     VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP2   P1N   TD    LM    VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um for less coupling from P1N into TD
XMLC    VSS   LM    VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MOS load on the stack node
XMLIN   P1    P1N   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 130 fF of P1 load, slow edges on purpose
XMLIP   P1    P1N   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLBN   P1B   P1    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 150 fF of P1B load
XMLBP   P1B   P1    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- hold phase P2 ---------------------------------------------------------
* P1 and P2 each wait for the other through a delay stage, so the
* non-overlap holds at the phase nets themselves.
XMH1N   P1D1  P1    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ delay into MOS loads, P1 fall to P2 rise 0.55 ns at ff_cold
XMH1P   P1D1  P1    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHCN   VSS   P1D1  VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHCP   VDD   P1D1  VDD   VDD   sky130_fd_pr__pfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2N   P1D   P1D1  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2P   P1D   P1D1  VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMN1   M     CLK   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR of CLK and the delayed P1
XMMN2   M     P1D   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMP1   MM    CLK   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um slows M, whose rise kicked P2N past VDD
XMMP2   M     P1D   MM    VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMC    VSS   MM    VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MOS load on the stack node
XMHN1   P2N   M     HN    VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND with PDB holds P2 low while parked
XMHN2   HN    PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP1   P2N   M     VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHP2   P2N   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHIN   P2    P2N   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ about 230 fF of P2 load
XMHIP   P2    P2N   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 um slows P2, so P2B's pull-up can absorb its Miller charge
XMHBN   P2B   P2    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 450 fF of P2B load, mostly the flip PMOS, narrow for less Miller charge
XMHBP   P2B   P2    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=16   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ wide, it holds P2B when the flip PMOS well returns to VDD in P1
XMF1N   P2D1  P2    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ delay into MOS loads, P2 fall to P1 rise 0.63 ns at ff_cold
XMF1P   P2D1  P2    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFCN   VSS   P2D1  VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFCP   VDD   P2D1  VDD   VDD   sky130_fd_pr__pfet_01v8     L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2N   P2D   P2D1  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2P   P2D   P2D1  VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- wire loads ----------------------------------------------------------
CWCLKN  CLKN  VSS  10f
CWT     T     VSS  10f
CWTD    TD    VSS  10f
CWP1N   P1N   VSS  10f
CWP1EN  P1EN  VSS  10f
CWP1D   P1D   VSS  10f
CWP2D   P2D   VSS  10f
CWM     M     VSS  10f
CWP2N   P2N   VSS  10f
CWPDB   PDB   VSS  10f
CWCN    CN    VSS  2f
CWTM    TM    VSS  2f
CWEM    EM    VSS  2f
CWTD1   TD1   VSS  2f
CWLM    LM    VSS  2f
CWP1D1  P1D1  VSS  2f
CWMM    MM    VSS  2f
CWHN    HN    VSS  2f
CWP2D1  P2D1  VSS  2f

.ends clkgen

* ============================================================================
* ocosh.spice  track-and-hold top level and its sampling side
* ============================================================================
* The leaf blocks (ota, cmfb, bias, bootsw, clkgen, ctrl) are defined in their
* own files and are included by the testbench, not here.

* ============================================================================
* ocosh_side  input switch, Cs, top-plate switch and flip gate
* ============================================================================
.subckt ocosh_side VDD VSS IN BP TP OUT VCM P1 P1B P1E P1EB P2 P2B

* ---- input switch --------------------------------------------------------
XSW     VDD  VSS   IN    BP    P1    P1B   bootsw

* ---- sampling capacitor --------------------------------------------------
* The MIM top plate (c0) faces the amplifier input, so the plate with the
* larger parasitic stays on the driven bottom-plate net.
XCS     TP   BP    sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2  $ 1.00 pF

* Each rail-side well device runs on a phase that never overlaps the phase of
* its ties: P2 or P2B where the ties run on P1E or P1EB, and P1 or P1B where
* they run on P2 or P2B. The well floats for the non-overlap instead of
* joining a plate or an output to a rail for an inverter delay at each edge.

* ---- top-plate switch ----------------------------------------------------
* The well is tied to both terminals in track and to VSS in P2. The top
* plate is kicked up to 0.9 V away from VCM at each phase change, which would
* forward bias a well left on VCM. XMWT2 is a standard device because it sits
* off with 0.9 V across it in hold, where an lvt device leaked 0.55 nA from the
* floating plate at ff_hot.
XMTP    TP   P1E   VCM   WTP   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1.1 kohm at ss_cold, 0.9 V
XMWT1   WTP  P1E   VCM   WTP   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWT2   WTP  P1E   TP    WTP   sky130_fd_pr__nfet_01v8     L=0.5  W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ off in hold with 0.9 V across it, so not lvt
XMWT3   WTP  P2    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- flip gate -----------------------------------------------------------
* The wells follow OUT in hold, where OUT is the source, and go to the rails
* in P1, where BP follows IN while OUT is reset. A well tied to OUT for good
* would be forward biased by the input swing in track.
XMFN    BP   P2    OUT   WFN   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24  nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ carries 0.6 to 1.0 V, TG 180 ohm worst at ss_cold
XMFP    BP   P2B   OUT   WFP   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48  nf=8 ad=6.96 as=8.70 pd=50.32 ps=62.90  $ carries 1.0 to 1.2 V
XMWN1   WFN  P2    OUT   WFN   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWN2   WFN  P1    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWP1   WFP  P2B   OUT   WFP   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWP2   WFP  P1B   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- well junctions -------------------------------------------------------
* Only the n-well diode is modelled. The kit's p-well diode stalls the
* transient solver, as in bootsw.
XDFP    VSS  WFP   sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=34

* ---- wire loads ----------------------------------------------------------
CWBP    BP   VSS   30f
CWTP    TP   VSS   30f
CWWTP   WTP  VSS   2f
CWWFN   WFN  VSS   2f
CWWFP   WFP  VSS   2f

.ends ocosh_side

* ============================================================================
* ocosh  fully differential flip-around track-and-hold
* ============================================================================
.subckt ocosh VDD VSS INP INN VCM CLK PD OUTP OUTN RDY

* ---- sampling sides ------------------------------------------------------
XSIDEP  VDD  VSS   INP   BPP   TPP   OUTP  VCM   P1    P1B   P1E   P1EB  P2    P2B   ocosh_side
XSIDEN  VDD  VSS   INN   BPN   TPN   OUTN  VCM   P1    P1B   P1E   P1EB  P2    P2B   ocosh_side

* ---- hold amplifier and common mode --------------------------------------
* Each top plate drives the input that inverts its own output.
XOTA    VDD  VSS   TPN   TPP   OUTP  OUTN  CMC   VBCM  IBIAS P1E   ota
XCMFB   VDD  VSS   OUTP  OUTN  VCM   VBCM  CMC   P1    P1B   P2    P2B   PARK  cmfb

* ---- power-up sequence ----------------------------------------------------
* The bias starts on EN_BIAS, and the phases and PARK stay parked until RUN,
* so the CMFB is released only once the ota's bias nodes have settled.
XCTRL   VDD  VSS   CLK   PD    EN_BIAS RUN RDY ctrl
* XMBPL releases the bias over about 30 ns. The start-up pull-ups then take
* their channel charge while the PD pull-downs still hold ST and SQ, which a
* 0.7 ns release took 0.47 V below VSS. Power-down stays fast through XMBPP.
* The long device is always on, so its channel charge never reaches
* BIASPD, which a long device switched on EN_BIAS kicked 0.26 V above VDD.
XMBPN   BIASPD EN_BIAS BPS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMBPL   BPS    VDD     VSS VSS sky130_fd_pr__nfet_01v8 L=8    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow release, about 5 uA
XMBPP   BIASPD EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPN   CLKPD  RUN     VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds CLKPD against the clock edges on clkgen's 12 um PD gate
XMCPP   CLKPD  RUN     VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow rise at power-down, a fast one kicked P1EN past VDD

* ---- bias and phases -----------------------------------------------------
XBIAS   VDD  VSS   BIASPD IBIAS bias
XCLK    VDD  VSS   CLK   CLKPD P1    P1B   P1E   P1EB  P2    P2B   PARK  clkgen

* ---- output reset --------------------------------------------------------
* The wells follow the joined outputs in track and go to the rails in P2,
* where the outputs swing 0.3 V either side of the common mode. Each well is
* tied to both outputs, so it sits midway while they are still apart at the
* start of track.
* The top-plate kick drives the outputs apart early in track, and they then
* decay with the reset's resistance against the Miller load of the second
* stage, so the residue at P1E falls exponentially with W. At ss with low
* passives, -40 C, 1.71 V it was 1.57 mV at 5 um and is 0.10 mV at 8 um.
XMRN    OUTP P1E   OUTN  WRN   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 400 ohm with XMRP at ss_cold, 0.9 V; track decay 2.0 ns
XMRP    OUTP P1EB  OUTN  WRP   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMWRN1  WRN  P1E   OUTN  WRN   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWRN2  WRN  P1E   OUTP  WRN   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWRN3  WRN  P2    VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width for less channel charge into the floating well
XMWRP1  WRP  P1EB  OUTN  WRP   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWRP2  WRP  P1EB  OUTP  WRP   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWRP3  WRP  P2B   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width for less channel charge into the floating well
* The PMOS ties pass nothing below their threshold, and while VDD ramped up
* the CMFB's park gates lifted the outputs 0.36 V above the lagging WRP at
* ss_cold. NMOS ties on PARK carry WRP along at low levels while parked.
* Ties on P1E did the same, but their gates kicked the floating well 40 mV
* above VDD at every start of track.
XMWRP4  WRP  PARK  OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMWRP5  WRP  PARK  OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XDRP    VSS  WRP   sky130_fd_pr__model__parasitic__diode_ps2dn area=13 perim=18  $ n-well of the 8 um XMRP

* ---- VCM decoupling ------------------------------------------------------
XCVCM1  VCM  VSS   sky130_fd_pr__cap_mim_m3_1  W=23.3 L=23.3  $ 1.09 pF each
XCVCM2  VCM  VSS   sky130_fd_pr__cap_mim_m3_1  W=23.3 L=23.3

* ---- wire loads ----------------------------------------------------------
CWINP   INP   VSS  30f
CWINN   INN   VSS  30f
CWCLK   CLK   VSS  30f
CWPD    PD    VSS  30f
CWRDY   RDY   VSS  30f
CWEN    EN_BIAS VSS 10f
CWRUN   RUN   VSS  10f
CWBPD   BIASPD VSS 10f
CWBPS   BPS   VSS  2f
CWCPD   CLKPD VSS  10f
CWOUTP  OUTP  VSS  30f
CWOUTN  OUTN  VSS  30f
CWVCM   VCM   VSS  30f
CWCMC   CMC   VSS  30f
CWVBCM  VBCM  VSS  30f
CWIBIAS IBIAS VSS  30f
CWP1    P1    VSS  30f
CWP1B   P1B   VSS  30f
CWP1E   P1E   VSS  30f
CWP1EB  P1EB  VSS  30f
CWP2    P2    VSS  30f
CWP2B   P2B   VSS  30f
CWPARK  PARK  VSS  30f
CWWRN   WRN   VSS  2f
CWWRP   WRP   VSS  2f

.ends ocosh

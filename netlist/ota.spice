* ============================================================================
* ota.spice  folded-cascode hold amplifier, hybrid compensation
* ============================================================================

* ============================================================================
* ota_cm1  first-stage common-mode sense amplifier
* ============================================================================
.subckt ota_cm1 VDD VSS XP XN VREFX VBP1 CMFS
* XP and XN are sensed on gates only. A rise of their CM steers the tail into
* the reference half, so CMFS rises and the CM share of the sinks pulls the
* first-stage outputs back to VREFX. The sense half drains straight to VSS.
* A diode load there set the bottom of the loop's range, and at ff_hot the
* loop locked with XP and XN near 0.5 V and the sense pair in triode.
XM1      TAIL   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 50 uA, 1.5 x XMB5
XM2      VSS    XP     TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ gm/ID 16, drain on VSS for the full steering range
XM3      VSS    XN     TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ gm/ID 16, drain on VSS for the full steering range
XM4      CMFS   VREFX  TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ reference half, half width for Vsd at ff_hot
XM5      CMFS   VREFX  TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ reference half, half width for Vsd at ff_hot
XM7      DS     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/6 of a CM sink, sets the loop gain
XR1      CMFS   DS     VSS    sky130_fd_pr__res_high_po w=0.35 l=2.5  $ XM7 drain nearer the sink level
.ends ota_cm1

* ============================================================================
* ota_core  both stages, compensation and bias
* ============================================================================
.subckt ota_core VDD VSS INP INN OUTP OUTN CMC VBCM IBIAS P1E XP XN CMFS VREFX VBP1

* ---- bias from IBIAS ----
XMB      IBIAS  IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=4.7 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98  $ takes IBIAS, 20 uA at tt
XMB1     VBP1   IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VBP1
XMB2     VBPC   IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VBPC
XMB5     DP1    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 1/44 of a folding source
XMB6     VBT    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to the tail copy
XMB7     VBNC   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VBNC
XMB19    VTC    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VTC
XMB13    VREFX  VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VREFX
XMB21    VBT2   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to the second tail diode
XMB8     DT     VBT    VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74  $ 1/25 of the tail, same finger
XMB8C    VBT    VTC    DT     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ cascode copy, DT at the level of TB
XMB20    VTC    VTC    NTC    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ three times the density of XM3C, TB rises with temperature
XMB9     VBPC   VBPC   NPC    VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ cascode copy, 1/41 of XM6
XMB10    VBNC   VBNC   NNC    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ cascode copy, 1/38 of XM8
XMB14    VREFX  VREFX  NRX    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ 1/15 of XM15, same finger
XMB22    DT2    VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 1/35 of XM21
XMB23    VBN2   VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ 1/10 of a fixed sink
XMB24    VBN2   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 34 uA to VBN2
XMB4     VBCM   VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=15.6 nf=2 ad=2.262 as=4.524 pd=16.18 ps=32.36  $ 1/27 of XM21, less 12 % for its higher Vds
XMB12    DCM    VBCM   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=9.2 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56  $ with XMB15 1/24 of the load
XMB15    DCM    VBCM   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=9.2 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56  $ with XMB12 1/24 of the load

* A resistor between drain and gate sets each diode's drain to the level of
* the devices that it mirrors, so the ratios hold without cascodes. Each drop
* grows with the bias current, so none may exceed the diode's Vgs less Vdsat
* at the highest current. The tail copy takes a cascode instead, because a
* 0.4 V drop left it in triode at ff_hot and the tail ran 2.3 times its
* design current.
XRB1     VDD    NPC    VSS    sky130_fd_pr__res_high_po w=0.35 l=9.5  $ 0.38 V over the folding sources
XRB2     NNC    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=12  $ 0.48 V over the sinks
XRB4     DCM    VBCM   VSS    sky130_fd_pr__res_high_po w=0.35 l=4.75  $ Vsd 0.9 V as at the output
XRB5     DP1    VBP1   VSS    sky130_fd_pr__res_high_po w=0.35 l=10  $ Vsd 0.9 V, still saturated at ss_hot
XRB7     NTC    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=1.2  $ TB near 0.15 V
XRB8     NRX    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=4.6  $ S2 near 0.26 V, XM21 clear of its knee at ss_cold
XRB9     VBT2   DT2    VSS    sky130_fd_pr__res_high_po w=0.35 l=5.5  $ Vds 0.4 V, still saturated at ff_hot

* ---- first stage ----
XM1      FA     INP    TAIL   TAIL   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=128 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9  $ gm/ID 20, 8.3 mS at 0.42 mA, width held down for beta
XM2      FB     INN    TAIL   TAIL   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=128 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9  $ gm/ID 20, 8.3 mS at 0.42 mA, width held down for beta
XM3      TB     VBT    VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=900 nf=100 ad=130.5 as=133.1 pd=929 ps=947.6  $ 0.83 mA, 140 V/us into Cc2, gm/ID 19
XM3C     TAIL   VTC    TB     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=750 nf=75 ad=110.2 as=110.2 pd=782 ps=782  $ gm/ID 20, cuts the tail conductance 15 times
XM4      FA     VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=350 nf=35 ad=52.2 as=52.2 pd=370.4 ps=370.4  $ 1.3 mA, gm/ID 6 for noise
XM5      FB     VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=350 nf=35 ad=52.2 as=52.2 pd=370.4 ps=370.4  $ 1.3 mA, gm/ID 6 for noise
XM6      XP     VBPC   FA     VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=650 nf=65 ad=95.7 as=95.7 pd=679.1 ps=679.1  $ 0.88 mA, gm/ID 11, low Vsg
XM7      XN     VBPC   FB     VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=650 nf=65 ad=95.7 as=95.7 pd=679.1 ps=679.1  $ 0.88 mA, gm/ID 11, low Vsg
XM8      XP     VBNC   SP     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=375 nf=75 ad=55.1 as=55.1 pd=402 ps=402  $ gm/ID 21, gmc 18 mS for the Cc2 zero
XM9      XN     VBNC   SN     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=375 nf=75 ad=55.1 as=55.1 pd=402 ps=402  $ gm/ID 21, gmc 18 mS for the Cc2 zero
XM10     SP     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ fixed share of sink, gm/ID 5 for noise
XM11     SN     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ fixed share of sink, gm/ID 5 for noise
XM12     SP     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ fixed share of sink, gm/ID 5 for noise
XM13     SN     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ fixed share of sink, gm/ID 5 for noise
XM22     SP     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ CM share of sink, a sixth, L 1 um for the CMFS pole
XM23     SN     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ CM share of sink, a sixth, L 1 um for the CMFS pole
* The second stage turns the reset's resistance into a Miller capacitance of
* about gm2 * R * Cc2 on the outputs, so the resets decay far slower than
* their RC. The width follows Cc2, and at 96 um with 6 pF the outputs are
* within 0.6 mV of each other when P1E falls at ss_hot.
XM14     XP     P1E    XN     WR1    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1  $ joins XP and XN in track, own p-well WR1

* ---- reset well switch ----
* The well WR1 is switched, not tied to XN. In the first 5 ns of hold the
* first stage slews and XN rises up to 0.34 V above XP at ss_cold, which
* forward biased a well on XN. XMW1 and XMW2 join the well to XP and XN in
* track. In hold XMW3 pulls it to about |Vtp| above VSS, 0.51 to 0.57 V at
* ss_cold, while XP and XN stay above 0.67 V. XMW3 is a PMOS because the ota
* has no inverse of P1E.
XMW1     WR1    P1E    XP     WR1    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries only the well's charge
XMW2     WR1    P1E    XN     WR1    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries only the well's charge
XMW3     VSS    P1E    WR1    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off while P1E is high, never on with XMW1 and XMW2

* ---- second stage ----
* The second stage has a tail of its own (XM21). Without it, the output CM
* returns through Cs to the input pair, whose tail conductance closes a
* positive CM loop in hold that overrides the first-stage CM loop.
XM15     OUTP   XP     S2     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173  $ 0.57 mA, gm/ID 16
XM16     OUTN   XN     S2     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173  $ 0.57 mA, gm/ID 16
XM21     S2     VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=420 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8  $ 1.14 mA, gm/ID 15
XM17     OUTP   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM18     OUTN   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM19     OUTP   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM20     OUTN   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8

* ---- compensation ----
XCC2P1   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ Cc2 6 pF in six, set by hold noise
XCC2P2   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2P3   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2P4   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2P5   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2P6   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N1   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N2   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N3   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N4   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N5   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N6   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC1P    XP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ Cc1 0.25 pF, splits the complex pair
XCC1N    XN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends ota_core

* ============================================================================
* ota  hold amplifier as instantiated by the top level
* ============================================================================
.subckt ota VDD VSS INP INN OUTP OUTN CMC VBCM IBIAS P1E
XCORE    VDD VSS INP INN OUTP OUTN CMC VBCM IBIAS P1E XP XN CMFS VREFX VBP1 ota_core
XCM1     VDD VSS XP XN VREFX VBP1 CMFS ota_cm1
.ends ota

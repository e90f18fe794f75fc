* ============================================================================
* ota.spice  folded-cascode hold amplifier, hybrid compensation
* ============================================================================

* ============================================================================
* ota_cm1  first-stage common-mode sense amplifier
* ============================================================================
.subckt ota_cm1 VDD VSS XP XN VREFX VBP1 CMFS
* XP and XN are sensed on gates only. A rise of their CM steers the tail into
* the reference half, so CMFS rises and the CM share of the sinks pulls the
* first-stage outputs back to VREFX.
XM1      TAIL   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 80 uA, 4 x XMB5
XM2      DUMP   XP     TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ gm/ID 12, well on source
XM3      DUMP   XN     TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ gm/ID 12, well on source
XM4      CMFS   VREFX  TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ reference half
XM5      CMFS   VREFX  TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ reference half
XM6      DUMP   DUMP   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ load of the sense side
XM7      DS     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/1.9 of a CM sink, sets the loop gain
XR1      CMFS   DS     VSS    sky130_fd_pr__res_high_po w=0.35 l=5  $ XM7 drain nearer the sink level
.ends ota_cm1

* ============================================================================
* ota_core  both stages, compensation and bias
* ============================================================================
.subckt ota_core VDD VSS INP INN OUTP OUTN CMC VBCM IBIAS P1E XP XN CMFS VREFX VBP1

* ---- bias from IBIAS ----
XMB      IBIAS  IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=4.7 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98  $ takes 23.5 uA, the bias at tt
XMB1     VBP1   IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VBP1
XMB2     VBPC   IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VBPC
XMB5     DP1    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/35 of a folding source
XMB6     VBT    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to the tail diode
XMB7     VBNC   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VBNC
XMB19    VTC    VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VTC
XMB13    VREFX  VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VREFX
XMB21    VBT2   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to the second tail diode
XMB8     DT     VBT    VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ 1/20 of the tail, same finger
XMB20    VTC    VTC    NTC    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/25 of XM3C, same finger
XMB9     VBPC   VBPC   NPC    VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode copy, 1/32 of XM6
XMB10    VBNC   VBNC   NNC    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascode copy, 1/30 of XM8
XMB14    VREFX  VREFX  NRX    VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ 1/30 of XM15, same finger
XMB22    DT2    VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1/70 of XM21
XMB23    VBN2   VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1/8 of a fixed sink
XMB24    VBN2   VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA to VBN2
XMB4     VBCM   VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=7.8 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18  $ 1/54 of XM21, less 12 % for its higher Vds
XMB12    DCM    VBCM   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ with XMB15 1/48 of the load
XMB15    DCM    VBCM   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ with XMB12 1/48 of the load

* A resistor between drain and gate sets each diode's drain to the level of
* the devices that it mirrors, so the ratios hold without cascodes.
XRB1     VDD    NPC    VSS    sky130_fd_pr__res_high_po w=0.35 l=15  $ 0.3 V over the folding sources
XRB2     NNC    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=21  $ 0.42 V over the sinks
XRB4     DCM    VBCM   VSS    sky130_fd_pr__res_high_po w=0.35 l=9.5  $ Vsd 0.9 V as at the output
XRB5     DP1    VBP1   VSS    sky130_fd_pr__res_high_po w=0.35 l=20  $ Vsd 0.9 V, still saturated at ss_hot
XRB6     VBT    DT     VSS    sky130_fd_pr__res_high_po w=0.35 l=16  $ Vds 0.4 V, still saturated at ss_hot
XRB7     NTC    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=4.5  $ TB near 0.12 V
XRB8     NRX    VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=9  $ S2 near 0.18 V
XRB9     VBT2   DT2    VSS    sky130_fd_pr__res_high_po w=0.35 l=16  $ Vds 0.45 V, still saturated at ss_hot

* ---- first stage ----
XM1      FA     INP    TAIL   TAIL   sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ gm/ID 18, 3.6 mS at 0.2 mA
XM2      FB     INN    TAIL   TAIL   sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ gm/ID 18, 3.6 mS at 0.2 mA
XM3      TB     VBT    VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=360 nf=40 ad=52.2 as=54.81 pd=371.6 ps=390.2  $ 0.4 mA, 200 V/us into Cc2, gm/ID 18
XM3C     TAIL   VTC    TB     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3  $ gm/ID 20, cuts the tail conductance 15 times
XM4      FA     VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=140 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6  $ 0.65 mA, gm/ID 6 for noise
XM5      FB     VBP1   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.8 W=140 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6  $ 0.65 mA, gm/ID 6 for noise
XM6      XP     VBPC   FA     VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=260 nf=26 ad=37.7 as=40.6 pd=267.5 ps=288.1  $ 0.45 mA, gm/ID 10, low Vsg
XM7      XN     VBPC   FB     VDD    sky130_fd_pr__pfet_01v8_lvt L=0.5 W=260 nf=26 ad=37.7 as=40.6 pd=267.5 ps=288.1  $ 0.45 mA, gm/ID 10, low Vsg
XM8      XP     VBNC   SP     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ gm/ID 20, gmc 10 mS for the Cc2 zero
XM9      XN     VBNC   SN     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ gm/ID 20, gmc 10 mS for the Cc2 zero
XM10     SP     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ fixed share of sink, gm/ID 5 for noise
XM11     SN     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ fixed share of sink, gm/ID 5 for noise
XM12     SP     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ fixed share of sink, gm/ID 5 for noise
XM13     SN     VBN2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ fixed share of sink, gm/ID 5 for noise
XM22     SP     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16  $ CM share of sink, a quarter
XM23     SN     CMFS   VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16  $ CM share of sink, a quarter
* The second stage turns the reset's resistance into a Miller capacitance of
* about gm2 * R * Cc2 on the outputs, so the resets decay far slower than
* their RC. At 8 um the outputs were still 3.7 mV apart when P1E fell at
* ss_hot; at 24 um they are within 0.2 mV.
XM14     XP     P1E    XN     XN     sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ joins XP and XN in track, own p-well on XN

* ---- second stage ----
* The second stage has a tail of its own (XM21). Without it, the output CM
* returns through Cs to the input pair, whose tail conductance closes a
* positive CM loop in hold that overrides the first-stage CM loop.
XM15     OUTP   XP     S2     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173  $ 0.7 mA, gm/ID 15
XM16     OUTN   XN     S2     VSS    sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173  $ 0.7 mA, gm/ID 15
XM21     S2     VBT2   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=420 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8  $ 1.4 mA, gm/ID 14
XM17     OUTP   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM18     OUTN   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM19     OUTP   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8
XM20     OUTN   CMC    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.5 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ half of load, gm/ID 8

* ---- compensation ----
XCC2P1   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ Cc2 2 pF in two, set by hold noise
XCC2P2   SP     OUTP   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N1   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2N2   SN     OUTN   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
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

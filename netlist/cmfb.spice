* ============================================================================
* cmfb.spice  switched-capacitor output common-mode feedback
* ============================================================================

* ============================================================================
* cmfb_tg  transmission gate, bodies on the rails
* ============================================================================
* The bodies sit on the rails, so no junction is forward biased in any state.
* With both bodies on A, the gates on VCM and on the outputs were 0.5 to
* 0.75 V forward at the P2 edges and at release from park. On the rails the
* 1/2 um gate reads up to 10.5 kohm (0.9 V, ss, -40 C, 1.71 V), against 5.4
* kohm with its bodies on A.
.subckt cmfb_tg A B EN ENB VDD VSS wn=1 wp=2
XMN      B      EN     A      VSS    sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP      B      ENB    A      VDD    sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmfb_tg

* ============================================================================
* cmfb  sense and refresh capacitors on CMC
* ============================================================================
.subckt cmfb VDD VSS OUTP OUTN VCM VBCM CMC P1 P1B P2 P2B PARK

* ---- PARK inverse ----
XM1      PARKB  PARK   VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2      PARKB  PARK   VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sense capacitors ----
* The output plates leave OUTP and OUTN while PARK is high and rest on VCM,
* with CMC on VBCM, so each sense capacitor holds VCM - VBCM at release.
* VBCM is valid only once the amplifier is biased, so PARK must outlast the
* bias start-up.
XCSP     CMC    SPL    sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 0.3 pF, light load on the outputs in track
XCSN     CMC    SNL    sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XS1      OUTP   SPL    PARKB  PARK   VDD VSS cmfb_tg wn=8 wp=16  $ twice 4/8 um, whose rail bodies gave 2.1 kohm at ss_cold
XS2      OUTN   SNL    PARKB  PARK   VDD VSS cmfb_tg wn=8 wp=16
XS3      VCM    SPL    PARK   PARKB  VDD VSS cmfb_tg
XS4      VCM    SNL    PARK   PARKB  VDD VSS cmfb_tg
XS5      VBCM   CMC    PARK   PARKB  VDD VSS cmfb_tg

* ---- refresh capacitors ----
* Charged to VCM - VBCM in P1 (and while parked), placed across the sense
* capacitors in P2. The P1 and P2 gates are twice the minimum, which gives
* back the resistance that the rail-tied bodies took.
XCRP     RPB    RPA    sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85  $ 0.45 pF, 40 % of a CM error left per cycle
XCRN     RNB    RNA    sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
XS6      VCM    RPA    P1     P1B    VDD VSS cmfb_tg wn=2 wp=4  $ up to 4.7 kohm at ss_cold, at 0.9 V
XS7      VBCM   RPB    P1     P1B    VDD VSS cmfb_tg wn=2 wp=4
XS8      VCM    RNA    P1     P1B    VDD VSS cmfb_tg wn=2 wp=4
XS9      VBCM   RNB    P1     P1B    VDD VSS cmfb_tg wn=2 wp=4
XS10     OUTP   RPA    P2     P2B    VDD VSS cmfb_tg wn=2 wp=4
XS11     CMC    RPB    P2     P2B    VDD VSS cmfb_tg wn=2 wp=4
XS12     OUTN   RNA    P2     P2B    VDD VSS cmfb_tg wn=2 wp=4
XS13     CMC    RNB    P2     P2B    VDD VSS cmfb_tg wn=2 wp=4
XS14     VCM    RPA    PARK   PARKB  VDD VSS cmfb_tg
XS15     VBCM   RPB    PARK   PARKB  VDD VSS cmfb_tg
XS16     VCM    RNA    PARK   PARKB  VDD VSS cmfb_tg
XS17     VBCM   RNB    PARK   PARKB  VDD VSS cmfb_tg

* ---- parked outputs ----
* The outputs are held on VCM while PARK is high. Left alone, they wandered
* from 0 to 1.5 V while the bias started, with no CM loop to hold them. The
* second stage's imbalance now flows from VCM instead, about 80 uA at ss_cold
* once the bias has settled and up to 1 mA for some 50 ns as it starts.
XS18     VCM    OUTP   PARK   PARKB  VDD VSS cmfb_tg wn=4 wp=8  $ outputs 6 to 58 mV below VCM while parked
XS19     VCM    OUTN   PARK   PARKB  VDD VSS cmfb_tg wn=4 wp=8

* ---- wire loads ----
CW1      SPL    VSS    2f
CW2      SNL    VSS    2f
CW3      RPA    VSS    2f
CW4      RPB    VSS    2f
CW5      RNA    VSS    2f
CW6      RNB    VSS    2f
CW7      PARKB  VSS    2f
CW8      CMC    VSS    10f
.ends cmfb

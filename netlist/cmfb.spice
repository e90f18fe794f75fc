* ============================================================================
* cmfb.spice  switched-capacitor output common-mode feedback
* ============================================================================

* ============================================================================
* cmfb_tg  transmission gate, bodies on terminal A
* ============================================================================
* Both bodies sit on A, the driven side, so the lvt thresholds stay near
* 0.6 V at ss and -40 C with mid-rail levels. The NMOS is in an isolated p-well.
.subckt cmfb_tg A B EN ENB wn=1 wp=2
XMN      B      EN     A      A      sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP      B      ENB    A      A      sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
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
XS1      OUTP   SPL    PARKB  PARK   cmfb_tg wn=4 wp=8  $ 0.5 kohm, pole above 1 GHz
XS2      OUTN   SNL    PARKB  PARK   cmfb_tg wn=4 wp=8
XS3      VCM    SPL    PARK   PARKB  cmfb_tg
XS4      VCM    SNL    PARK   PARKB  cmfb_tg
XS5      VBCM   CMC    PARK   PARKB  cmfb_tg

* ---- refresh capacitors ----
* Charged to VCM - VBCM in P1 (and while parked), placed across the sense
* capacitors in P2.
XCRP     RPB    RPA    sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85  $ 0.45 pF, 40 % of a CM error left per cycle
XCRN     RNB    RNA    sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
XS6      VCM    RPA    P1     P1B    cmfb_tg
XS7      VBCM   RPB    P1     P1B    cmfb_tg
XS8      VCM    RNA    P1     P1B    cmfb_tg
XS9      VBCM   RNB    P1     P1B    cmfb_tg
XS10     OUTP   RPA    P2     P2B    cmfb_tg
XS11     CMC    RPB    P2     P2B    cmfb_tg
XS12     OUTN   RNA    P2     P2B    cmfb_tg
XS13     CMC    RNB    P2     P2B    cmfb_tg
XS14     VCM    RPA    PARK   PARKB  cmfb_tg
XS15     VBCM   RPB    PARK   PARKB  cmfb_tg
XS16     VCM    RNA    PARK   PARKB  cmfb_tg
XS17     VBCM   RNB    PARK   PARKB  cmfb_tg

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

* ============================================================================
* bias.spice  bias reference, constant-gm and threshold shares
* ============================================================================
.subckt bias VDD VSS PD IBIAS

* ---- core ----
XM1      N1     N1     VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, sets gm = 1/R
XM2      PG     N1     RS     VSS    sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four times XM1
XM3      N1     PG     VDD    VDD    sky130_fd_pr__pfet_01v8 L=2 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ L 2 um for ratio accuracy
XM4      PG     PG     VDD    VDD    sky130_fd_pr__pfet_01v8 L=2 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ diode of the mirror
XM5      IBIAS  PG     VDD    VDD    sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ constant-gm share, a sixth of XM4
XR1      RS     VSS    VSS    sky130_fd_pr__res_high_po w=1 l=14.5  $ 4.8 kohm

* ---- threshold reference ----
* The constant-gm current alone rose from 16 uA at ss_cold to 50 uA at ff_hot,
* because it goes as 1/(mu R^2). XM14's Vgs across XR2 falls with temperature
* and partly tracks R, so the two shares summed on IBIAS stay within 17 to
* 25 uA over the corners.
XM14     X      Y      VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ its Vgs sits across XR2
XM15     QG     X      Y      VSS    sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ follower onto XR2
XM16     X      QG     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM17     QG     QG     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ diode of the mirror
XM18     IBIAS  QG     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ threshold share
XR2      Y      VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=56  $ sets the threshold share

* ---- start-up ----
* Each weak pull-up is switched on PD at its supply end. Its long channel
* forms as its source rises, while the slow release of PD (ocosh) still
* holds ST and SQ low through XM13 and XM24. A long pull-up gated by PD
* itself took its channel charge from ST and SQ and dipped both 0.47 V
* below VSS.
* XM8 lifts N1 itself, so the mirror turns on from the diode side. Pulling
* PG down instead drew XM3's channel charge out of N1 and took it 0.3 V
* below VSS.
XM6      STP    PD     VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ raises STP within the release, before XM13 lets go
XM6L     ST     VSS    STP    VDD    sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, about 4 uA, L 2 um for little channel charge
XM7      ST     N1     VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears ST once N1 is up
XM8      VDD    ST     N1     VSS    sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts N1, a follower that stops near ST less Vt
XM19     SQP    PD     VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM6
XM19L    SQ     VSS    SQP    VDD    sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, as XM6L
XM20     SQ     X      VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears SQ once X is up, well over XM19L's current
XM21     VDD    SQ     X      VSS    sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts X out of the zero state

* ---- power-down ----
XM9      PDB    PD     VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10     PDB    PD     VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11     PG     PDB    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror off
XM12     N1     PD     VSS    VSS    sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow on purpose, a fast fall of N1 kicked RS 0.3 V below VSS through XM2
XM13     ST     PD     VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its channel charge dips ST at release
XM22     QG     PDB    VDD    VDD    sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23     X      PD     VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24     SQ     PD     VSS    VSS    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as XM13
XMCST    VSS    ST     VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 18 fF against the charge left at release
XMCSQ    VSS    SQ     VSS    VSS    sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- wire loads ----
CW1      N1     VSS    2f
CW2      PG     VSS    2f
CW3      RS     VSS    2f
CW4      ST     VSS    2f
CW5      PDB    VSS    2f
CW6      X      VSS    2f
CW7      Y      VSS    2f
CW8      QG     VSS    2f
CW9      SQ     VSS    2f
CW10     STP    VSS    2f
CW11     SQP    VSS    2f
.ends bias


* parts of the stress test deck
.subckt ocosh VDD VSS
XMN    DN  GN  VSS  VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP    DP  GP  VDD  VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ comment
XMI    DI  GI  SI   WI   sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW    DW  GW  DW   NW   sky130_fd_pr__pfet_01v8     L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD     VSS WI  sky130_fd_pr__model__parasitic__diode_ps2dn area=10 perim=12
XR     DN  VSS VSS sky130_fd_pr__res_high_po w=1 l=10
XINV   GN  VSS VSS VDD VDD DP sky130_fd_sc_hd__inv_1
.ends ocosh

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1

* ============================================================================
* pair.spice  two-level test netlist for the device lister
* ============================================================================
.subckt pair_half D G S B
XMA  D  G  S  B  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58  $ continued line
XR1  D  S  sky130_fd_pr__res_high_po_0p35 l=10
.ends pair_half

.subckt pair VDD VSS INP INN OUT
XLEFT   OUT INP TAIL VSS pair_half
XRIGHT  OUT INN TAIL VSS pair_half
* a device commented out is not listed
* XMC  OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2
XMLOAD  OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pair

* small, extracted by Magic
.subckt small VDD VSS IN OUT TAIL BIAS
X0 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15
X1 TAIL IN OUT VSS sky130_fd_pr__nfet_01v8 ad=1.1 pd=7 as=0.2 ps=1.5 w=4 l=0.15
X2 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.158k ps=1.101k w=4 l=150m
X3 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.3
X4 OUT IN TAIL TAIL sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15
X5 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15
X6 TAIL TAIL TAIL TAIL sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=158.4 ps=1.101k w=4 l=0.15
X7 OUT TAIL TAIL TAIL sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=6.2 as=0.3 ps=2.1 w=3 l=0.15
X8 TAIL TAIL TAIL TAIL sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0 ps=0 w=4 l=0.15
X9 VDD BIAS OUT VDD sky130_fd_pr__pfet_01v8 ad=2.25 pd=15.9 as=1.5 ps=10.6 w=5 l=0.5
X10 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.6 as=0 ps=0 w=5 l=0.5
X11 BIAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=1.2
X12 TAIL OUT sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 BIAS OUT 8.92721e-15
Cw1 IN TAIL 2f
.ends small

* small, extracted by Magic
.subckt small VDD VSS IN OUT TAIL
X0 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15
X1 TAIL IN VSS sky130_fd_pr__nfet_01v8 ad=1.1 pd=7 as=0.2 ps=1.5 w=4 l=0.15
.ends small

Stress test deck whose instance misses a port
xdut  vdd vss a ocosh
.subckt ocosh VDD VSS A B
XM  A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends ocosh
.end

Stress test deck whose subcircuit is defined twice, the first one counts
xdut  vdd vss ocosh
.subckt ocosh VDD VSS
XMFIRST  A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends ocosh
.subckt ocosh VDD VSS
XMSECOND C D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends ocosh
.end

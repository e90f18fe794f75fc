Stress test deck with a subcircuit that is not defined
xdut  vdd vss a b ocosh
.subckt ocosh VDD VSS A B
XM  A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XU  A B other_block
.ends ocosh
.end

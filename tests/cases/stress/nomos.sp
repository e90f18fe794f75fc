Stress test deck with no MOS device
xdut  vdd vss a b ocosh
.subckt ocosh VDD VSS A B
XC  A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ocosh
.end

Stress test deck, one device of each kind on nets of its own
.include parts.spice
vsup  vdd  0  1.8
vgnd  vss  0  0
xdut  vdd vss ocosh
xload vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
save all
tran 1n 10n
.endc
.end

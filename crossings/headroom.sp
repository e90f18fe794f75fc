Ocosh hold amplifier and bias, drain-source margin of every device
* ============================================================================
* headroom.sp  VDS - Vdsat of every ota and bias device in hold
* ============================================================================
.include ../netlist/ocosh.spice

.include ../benches/ota_hold.inc

* The device list is typed out from the netlists by tools/crossings.py.
.include ../build/crossings/headroom.inc

.end

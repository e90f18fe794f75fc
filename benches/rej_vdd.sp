Ocosh supply rejection, 20 mV tone on VDD
* ============================================================================
* rej_vdd.sp  supply tone against the held differential output
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Supply with tone
* ============================================================================
vsup   vdd  0   sin({vdd} {tone} {ftone})
vgnd   vss  0   0

.include rejection.inc

.end

Ocosh ground rejection, 20 mV tone between circuit and bench ground
* ============================================================================
* rej_gnd.sp  ground tone against the held differential output
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Ground tone and supply
* ============================================================================
* The tone lifts the circuit ground vss against the bench ground 0. VDD is
* stacked on vss, so only the ground moves, while the inputs, VCM, PD and
* CLK stay on the bench ground.
vgnd   vss  0   sin(0 {tone} {ftone})
vsup   vdd  vss {vdd}

.include rejection.inc

.end

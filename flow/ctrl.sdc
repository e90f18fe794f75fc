# ============================================================================
# ctrl.sdc  timing constraints of ctrl
# ============================================================================
set period_ns 50.0

create_clock -name clk -period $period_ns [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# PD is asynchronous to CLK. Only the first synchroniser stage has D unlike Q
# when PD is released, and a late or metastable release there is what the
# second stage absorbs, so no path from PD is timed.
set_false_path -from [get_ports PD]

# ---- outputs to the analog blocks ----
# EN_BIAS, RUN and RDY each drive a net between blocks (30 fF) and a gate.
set_output_delay [expr {0.2 * $period_ns}] -clock clk [get_ports {EN_BIAS RUN RDY}]
set_load 0.05 [get_ports {EN_BIAS RUN RDY}]

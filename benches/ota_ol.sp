Ocosh hold amplifier, open-loop gain with hold-phase loads
* ============================================================================
* ota_ol.sp  open-loop differential gain of the hold amplifier
* ============================================================================
.include ../netlist/ocosh.spice

.include ota_hold.inc

.control
* ---- gain and phase ----
ac dec 20 10 10g
let vd   = v(outp) - v(outn)
let gdb  = db(vd)
let gph  = 180/pi*cph(vd)
meas ac dc_gain_db find gdb at=100
meas ac ph_lf_deg  find gph at=100
meas ac ugf_hz     when gdb=0

* ---- run time ----
rusage time
.endc
.end

Ocosh hold amplifier alone, open-loop gain with a bench bias current
* ============================================================================
* ota_alone.sp  open-loop DC gain of the drawn hold amplifier
* ============================================================================

* ---- supplies, bias and hold phase ----
vsup     vdd    0  {vdd}
vvcm     vcm    0  {vcm}
vp1e     p1e    0  0
* The bias current is the 20 uA that the bias block delivers at tt, so the
* corners move only the amplifier and not the reference.
ibias    vdd    ibias  20u

* ---- amplifier ----
xota     vdd    0 inp inn outp outn cmc vbcm ibias p1e ota

* ---- differential drive through 50 ohm ----
vinp     inps   0  dc {vcm} ac 0.5
vinn     inns   0  dc {vcm} ac 0.5 180
rinp     inps   inp 50
rinn     inns   inn 50

* ---- hold-phase loads ----
* Each output carries its 1 pF load and the flipped Cs in series with the
* amplifier input, which is taken as 0.25 pF with its wiring. The top plate
* takes its DC level from VCM through 1 GH.
xclp     outp   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsp     tpp    outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn     tpn    outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctpp     tpp    0   0.25p
ctpn     tpn    0   0.25p
ltpp     tpp    vcm 1G
ltpn     tpn    vcm 1G

* ---- DC closure of the output CM loop ----
* CMC is tied through 1 GH to the output CM less (VCM - VBCM), the level
* that the CMFB holds at balance, so the loop is closed at DC and open at
* every frequency judged (100 Hz and up).
lop      outp   ocm    1G
lon      outn   ocm    1G
vshift   ocm    cmcdc  0.25
lcmc     cmcdc  cmc    1G

.control
set num_threads=1

* ---- operating point, CMC level ----
op
let shift = v(vcm) - v(vbcm)
alter vshift dc = $&shift
op
let shift = v(vcm) - v(vbcm)
alter vshift dc = $&shift
op
let out_cm_v   = (v(outp) + v(outn))/2
let idd_ota_ma = -i(vsup)*1000
print out_cm_v idd_ota_ma

* ---- gain ----
ac dec 20 10 10g
let vd   = v(outp) - v(outn)
let gdb  = db(vd)
meas ac dc_gain_db find gdb at=100
meas ac ugf_hz     when gdb=0

* ---- run time ----
rusage time
.endc
.end

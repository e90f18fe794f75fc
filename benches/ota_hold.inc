* ============================================================================
* ota_hold.inc  hold amplifier with hold-phase loads, operating point
* ============================================================================

* ---- supplies and hold-phase levels ----
vsup     vdd    0  {vdd}
vdota    vddota 0  {vdd}
vvcm     vcm    0  {vcm}
vp1      p1     0  0
vp1b     p1b    0  {vdd}
vp1e     p1e    0  0
vp2      p2     0  {vdd}
vp2b     p2b    0  0
vpark    park   0  0
vpd      pd     0  0

* ---- blocks ----
xbias    vdd    0 pd ibias bias
xota     vddota 0 inp inn outp outn cmc vbcm ibias p1e ota
xcmfb    vdd    0 outp outn vcm vbcm cmc p1 p1b p2 p2b park cmfb

* ---- differential drive ----
vinp     inp    0  dc {vcm} ac 0.5
vinn     inn    0  dc {vcm} ac 0.5 180

* ---- loads ----
* Each output carries its 1 pF load and the flipped Cs, which ends on the
* top plate. The top plate stands for the amplifier input and its wiring
* with 0.25 pF and takes its DC level from VCM through 1 GH.
xclp     outp   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsp     tpp    outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn     tpn    outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctpp     tpp    0   0.25p
ctpn     tpn    0   0.25p
ltpp     tpp    vcm 1G
ltpn     tpn    vcm 1G
cwop     outp   0   30f
cwon     outn   0   30f

* ---- DC closure of the output CM loop ----
* CMC is a capacitive node of the CMFB. At DC it is tied through 1 GH to the
* output CM less the shift that the CMFB holds between them in the settled
* holds of the whole circuit, so the loop is closed at DC and open at every
* frequency judged (100 Hz and up, where 1 GH is 0.6 Tohm). The outputs are
* joined at DC by the same means.
lop      outp   ocm   1G
lon      outn   ocm   1G
vshift   ocm    cmcdc 0.25
lcmc     cmcdc  cmc   1G

.include settled_cm.inc

* ============================================================================
* Operating point from the settled holds
* ============================================================================
* The output CM of this operating point must lie within cmopbound of the
* settled holds, or the amplifier is judged about a state the circuit never
* has.
.control
set num_threads=1
if $settled_ok = 0
  echo "ota_hold: the output CM of the whole circuit did not settle"
  quit
end
let shift = $settled_cm - $settled_cmc
alter vshift dc = $&shift
op
let out_cm_v      = $settled_cm
let out_cm_ac_v   = (v(outp) + v(outn))/2
let cm_op_diff_mv = 1e3*(out_cm_ac_v - out_cm_v)
let idd_ota_ma    = -i(vdota)*1000
print out_cm_v out_cm_ac_v cm_op_diff_mv idd_ota_ma
if abs(out_cm_ac_v - out_cm_v) > cmopbound
  echo "ota_hold: the operating point's output CM is off the settled holds"
  quit
end
.endc

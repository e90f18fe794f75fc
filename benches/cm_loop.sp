Ocosh common-mode loops, loop gain and phase margin of each
* ============================================================================
* cm_loop.sp  output CMFB loop and first-stage CM loop in hold
* ============================================================================
.include ../netlist/ocosh.spice

* Copy 2 cuts the first-stage CM loop inside the amplifier, so it is built
* from the schematic's ota_core and ota_cm1. signoff drops the ota itself
* from this include and keeps those two, also when the ota is extracted, so
* the first-stage loop is judged on the schematic core.
.include ../netlist/ota.spice

* ============================================================================
* cm_hold  hold configuration with both CM loops brought out
* ============================================================================
* The top level in hold, built from its own subcircuits, less the amplifier,
* which each copy below adds in its own way.
.subckt cm_hold vdd vcm p1 p1b p1e p1eb p2 p2b park pd inp inn outp outn
+ tpp tpn cmcs vbcm ibias
xsidep   vdd 0 inp bpp tpp outp vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xsiden   vdd 0 inn bpn tpn outn vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xcmfb    vdd 0 outp outn vcm vbcm cmcs p1 p1b p2 p2b park cmfb
xbias    vdd 0 pd ibias bias
xclp     outp   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvcm1   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcvcm2   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
cwoutp   outp   0   30f
cwoutn   outn   0   30f
cwvcm    vcm    0   30f
cwcmc    cmcs   0   30f
cwvbcm   vbcm   0   30f
cwibias  ibias  0   30f

* The top plates float in hold and take VCM through 1 GH.
ltpp     tpp    vcm   1G
ltpn     tpn    vcm   1G
.ends cm_hold

* ---- supplies and hold-phase levels ----
vsup     vdd    0  {vdd}
vvcmsrc  vcmsrc 0  {vcm}
rvcm1    vcmsrc vcm1 50
rvcm2    vcmsrc vcm2 50
vp1      p1     0  0
vp1b     p1b    0  {vdd}
vp1e     p1e    0  0
vp1eb    p1eb   0  {vdd}
vp2      p2     0  {vdd}
vp2b     p2b    0  0
vpark    park   0  0
vpd      pd     0  0
vinsrc   insrc  0  {vcm}
rinp1    insrc  inp1 50
rinn1    insrc  inn1 50
rinp2    insrc  inp2 50
rinn2    insrc  inn2 50

* ============================================================================
* Copy 1: output CMFB loop cut at the CMC gates
* ============================================================================
* CMCA is driven by VOUTCM on top of the DC level of CMCS, which it takes
* through 1 GH, while 1 F holds the other end of the source at AC ground.
* With 1 V injected the loop gain is -v(cmcs1). CMCS loses the gate load of
* the second-stage loads, which raises the sensed share and errs on the safe
* side.
xh1      vdd vcm1 p1 p1b p1e p1eb p2 p2b park pd inp1 inn1 outp1 outn1
+ tpp1 tpn1 cmcs1 vbcm1 ibias1 cm_hold
xota1    vdd 0 tpn1 tpp1 outp1 outn1 cmca1 vbcm1 ibias1 p1e ota
lqa      cmcs1  qa    1G
cqa      qa     0     1
voutcm   cmca1  qa    dc 0 ac 1

* ============================================================================
* Copy 2: first-stage CM loop cut at the sense amplifier inputs
* ============================================================================
* The amplifier is assembled from its own parts, so the sense inputs (XSP2,
* XSN2) are apart from XP2 and XN2. The sense inputs are gates only. Each is
* driven by VFS on top of the DC level of its XP or XN, taken through 1 GH
* with 1 F at the far end, so the injection is pure common mode. The loop
* gain is -(v(xp2) + v(xn2))/2.
xh2      vdd vcm2 p1 p1b p1e p1eb p2 p2b park pd inp2 inn2 outp2 outn2
+ tpp2 tpn2 cmcs2 vbcm2 ibias2 cm_hold
xcore2   vdd 0 tpn2 tpp2 outp2 outn2 cmcs2 vbcm2 ibias2 p1e xp2 xn2 cmfs2 vrefx2 vbp12 ota_core
xcm12    vdd 0 xsp2 xsn2 vrefx2 vbp12 cmfs2 ota_cm1
lqp      xp2    qp    1G
cqp      qp     0     1
lqn      xn2    qn    1G
cqn      qn     0     1
vfsp     xsp2   qp    dc 0 ac 1
vfsn     xsn2   qn    dc 0 ac 1

* ---- DC closure of the output CM loop, both copies ----
* CMCS is a capacitive node of the CMFB, tied through 1 GH to the output CM
* less the shift that the CMFB holds between them in the settled holds of the
* whole circuit, so the loop is closed at DC and open at every frequency
* judged (1 kHz and up). The outputs are joined at DC by the same means.
lop1     outp1  ocm1  1G
lon1     outn1  ocm1  1G
vshift1  ocm1   cmdc1 0.25
lcmc1    cmdc1  cmcs1 1G
lop2     outp2  ocm2  1G
lon2     outn2  ocm2  1G
vshift2  ocm2   cmdc2 0.25
lcmc2    cmdc2  cmcs2 1G

.include settled_cm.inc

.control
set num_threads=1

* ---- operating point from the settled holds ----
* The output CM of this operating point must lie within cmopbound of the
* settled holds, or the loops are judged about a state the circuit never has.
if $settled_ok = 0
  echo "cm_loop: the output CM of the whole circuit did not settle"
  quit
end
let shift = $settled_cm - $settled_cmc
alter vshift1 dc = $&shift
alter vshift2 dc = $&shift
op
let out_cm_v      = $settled_cm
let out_cm_ac_v   = (v(outp1) + v(outn1))/2
let cm_op_diff_mv = 1e3*(out_cm_ac_v - out_cm_v)
let xcm_v         = (v(xp2) + v(xn2))/2
print out_cm_v out_cm_ac_v cm_op_diff_mv xcm_v
if abs(out_cm_ac_v - out_cm_v) > cmopbound
  echo "cm_loop: the operating point's output CM is off the settled holds"
  quit
end

* ---- loop gains ----
ac dec 40 1e3 10e9
let tout   = -v(cmcs1)
let tfs    = -(v(xp2) + v(xn2))/2
let toutdb = db(tout)
let toutph = 180/pi*cph(tout)
let toutre = real(tout)
let tfsdb  = db(tfs)
let tfsph  = 180/pi*cph(tfs)
let tfsre  = real(tfs)
meas ac tout_lf_db find toutdb at=1e3
meas ac tout_lf_re find toutre at=1e3
meas ac tfs_lf_db  find tfsdb  at=1e3
meas ac tfs_lf_re  find tfsre  at=1e3
meas ac ugf_out_hz when toutdb=0
meas ac ph_out     find toutph when toutdb=0
meas ac ugf_fs_hz  when tfsdb=0
meas ac ph_fs      find tfsph  when tfsdb=0

* A negative loop has a positive real loop gain at 1 kHz.
if tout_lf_re > 0
  if tfs_lf_re > 0
    let pm_out_deg = 180 + ph_out
    let pm_fs_deg  = 180 + ph_fs
    let pm_deg     = min(pm_out_deg, pm_fs_deg)
    print pm_out_deg pm_fs_deg pm_deg
  else
    echo "first-stage CM loop sign is wrong: positive feedback at 1 kHz, no phase margin printed"
  end
else
  echo "output CM loop sign is wrong: positive feedback at 1 kHz, no phase margin printed"
end

* ---- run time ----
rusage time
.endc
.end

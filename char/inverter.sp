Inverter delay against size and fanout at one corner
* ============================================================================
* inverter.sp  inverter delay against size and fanout
* ============================================================================
* run.py fills in the @...@ fields. Each cell is a pre-driver, the inverter
* under test and a load of fanout times its own size, so the edge at the
* input of the inverter under test is a real inverter edge.

.lib @LIB@ @PROCESS@
.temp @TEMP@

.param vdd = @VDD@  diff = 0.29

* ============================================================================
* Cells
* ============================================================================
.subckt inv a y vdd vss wn=1 lch=0.15
xn  y a vss vss sky130_fd_pr__nfet_01v8 l={lch} w={wn}   nf=1 ad={wn*diff}   as={wn*diff}   pd={2*(wn+diff)}   ps={2*(wn+diff)}
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 l={lch} w={2*wn} nf=1 ad={2*wn*diff} as={2*wn*diff} pd={2*(2*wn+diff)} ps={2*(2*wn+diff)}
.ends

.subckt cell drive mid out vdd vss wn=1 fo=1 cw=0
xpre  drive mid  vdd vss inv wn={wn}
xdut  mid   out  vdd vss inv wn={wn}
xload out   far  vdd vss inv wn={wn*fo}
cwire out   vss  {cw}
.ends

* ============================================================================
* Drive and supply
* ============================================================================
vsup   vdd   0 {vdd}
vdrive drive 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* ============================================================================
* Sizes (Wn in um, Wp = 2 Wn) and fanouts
* ============================================================================
x01  drive mid01 out01 vdd 0 cell wn=0.42 fo=1 cw=0
x02  drive mid02 out02 vdd 0 cell wn=0.42 fo=2 cw=0
x03  drive mid03 out03 vdd 0 cell wn=0.42 fo=4 cw=0
x04  drive mid04 out04 vdd 0 cell wn=0.42 fo=8 cw=0
x05  drive mid05 out05 vdd 0 cell wn=0.42 fo=1 cw=30f
x06  drive mid06 out06 vdd 0 cell wn=1    fo=1 cw=0
x07  drive mid07 out07 vdd 0 cell wn=1    fo=2 cw=0
x08  drive mid08 out08 vdd 0 cell wn=1    fo=4 cw=0
x09  drive mid09 out09 vdd 0 cell wn=1    fo=8 cw=0
x10  drive mid10 out10 vdd 0 cell wn=1    fo=1 cw=30f
x11  drive mid11 out11 vdd 0 cell wn=2    fo=1 cw=0
x12  drive mid12 out12 vdd 0 cell wn=2    fo=2 cw=0
x13  drive mid13 out13 vdd 0 cell wn=2    fo=4 cw=0
x14  drive mid14 out14 vdd 0 cell wn=2    fo=8 cw=0
x15  drive mid15 out15 vdd 0 cell wn=2    fo=1 cw=30f
x16  drive mid16 out16 vdd 0 cell wn=4    fo=1 cw=0
x17  drive mid17 out17 vdd 0 cell wn=4    fo=2 cw=0
x18  drive mid18 out18 vdd 0 cell wn=4    fo=4 cw=0
x19  drive mid19 out19 vdd 0 cell wn=4    fo=8 cw=0
x20  drive mid20 out20 vdd 0 cell wn=4    fo=1 cw=30f

* ============================================================================
* Measurements
* ============================================================================
* The pre-driver inverts, so mid rises at 1 ns and the output of the
* inverter under test falls first.
.control
set num_threads=1
tran 1p 5n
let half = @VDD@/2
let low  = @VDD@*0.1
let high = @VDD@*0.9
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
  meas tran tpd_fall_$k trig v(mid$k) val=half rise=1 targ v(out$k) val=half fall=1
  meas tran tpd_rise_$k trig v(mid$k) val=half fall=1 targ v(out$k) val=half rise=1
  meas tran t_fall_$k   trig v(out$k) val=high fall=1 targ v(out$k) val=low  fall=1
  meas tran t_rise_$k   trig v(out$k) val=low  rise=1 targ v(out$k) val=high rise=1
end
quit
.endc

.end

gm/ID sweep of one device and length at one corner
* ============================================================================
* gmid.sp  gm/ID sweep, one device, one length
* ============================================================================
* run.py fills in the @...@ fields. Source and body sit on ground, and the
* gate and drain run negative for a PMOS (SIGN = -1).

.lib @LIB@ @PROCESS@
.temp @TEMP@

.param lch = @L@  wch = 5  diff = 0.29

* ---- devices at two drain levels ----
xvds06  d06 g 0 0 @DEVICE@ l={lch} w={wch} nf=1 ad={wch*diff} as={wch*diff} pd={2*(wch+diff)} ps={2*(wch+diff)}
xvds09  d09 g 0 0 @DEVICE@ l={lch} w={wch} nf=1 ad={wch*diff} as={wch*diff} pd={2*(wch+diff)} ps={2*(wch+diff)}

vd06    d06 0 {0.6*@SIGN@}
vd09    d09 0 {0.9*@SIGN@}
vg      g   0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xvds06.m@DEVICE@[id] @m.xvds06.m@DEVICE@[gm] @m.xvds06.m@DEVICE@[gds] @m.xvds06.m@DEVICE@[cgg] @m.xvds06.m@DEVICE@[vdsat]
save @m.xvds09.m@DEVICE@[id] @m.xvds09.m@DEVICE@[gm] @m.xvds09.m@DEVICE@[gds] @m.xvds09.m@DEVICE@[cgg] @m.xvds09.m@DEVICE@[vdsat]
dc vg 0 @VGMAX@ @VGSTEP@
wrdata gmid_vds06.txt @m.xvds06.m@DEVICE@[id] @m.xvds06.m@DEVICE@[gm] @m.xvds06.m@DEVICE@[gds] @m.xvds06.m@DEVICE@[cgg] @m.xvds06.m@DEVICE@[vdsat]
wrdata gmid_vds09.txt @m.xvds09.m@DEVICE@[id] @m.xvds09.m@DEVICE@[gm] @m.xvds09.m@DEVICE@[gds] @m.xvds09.m@DEVICE@[cgg] @m.xvds09.m@DEVICE@[vdsat]
quit
.endc

.end

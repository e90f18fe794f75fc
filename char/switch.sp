Switch on-resistance against signal level at one corner
* ============================================================================
* switch.sp  lvt switch and transmission-gate Ron
* ============================================================================
* run.py fills in the @...@ fields. Each switch passes a 10 mV drop at the
* swept level, so Ron = 10 mV / I. Every device is 10 um wide. Gates sit
* at the corner supply (NMOS) or ground (PMOS).

.lib @LIB@ @PROCESS@
.temp @TEMP@

.param vdd = @VDD@  wsw = 10  diff = 0.29
.param asw = {wsw*diff}  psw = {2*(wsw+diff)}

vsup  vdd 0 {vdd}
vlev  a   0 0.9

* ---- lvt NMOS, body on source ----
vnls  b1 a 0.01
xnls  b1 vdd a a   sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

* ---- lvt NMOS, body on ground ----
vnlg  b2 a 0.01
xnlg  b2 vdd a 0   sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

* ---- standard NMOS, body on ground ----
vnsg  b3 a 0.01
xnsg  b3 vdd a 0   sky130_fd_pr__nfet_01v8     l=0.15 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

* ---- lvt PMOS, n-well on source ----
vpls  b4 a 0.01
xpls  b4 0 a a     sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

* ---- lvt PMOS, n-well on supply ----
vplv  b5 a 0.01
xplv  b5 0 a vdd   sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

* ---- lvt transmission gate, bodies on source ----
vtg   b6 a 0.01
xtgn  b6 vdd a a   sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}
xtgp  b6 0 a a     sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wsw} nf=1 ad={asw} as={asw} pd={psw} ps={psw}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlev 0.2 @LEVMAX@ 0.05
wrdata switch.txt i(vnls) i(vnlg) i(vnsg) i(vpls) i(vplv) i(vtg)
quit
.endc

.end

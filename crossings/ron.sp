Ocosh mid-rail switch resistance over the signal level
* ============================================================================
* ron.sp  on-resistance of the mid-rail switches against level
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Supply, phase levels and the swept level
* ============================================================================
* Every switch passes the swept level. Its resistance comes from two sweeps
* with +10 uA and -10 uA forced through it, so the leakage and the idle
* currents of what else sits on the nodes drop out.
vsup     vdd    0  {vdd}
von      on     0  {vdd}
voff     off    0  0
vref     vcmr   0  {vcm}
vlevel   level  0  0.9
.param   itest = 10u
.csparam itest = {itest}

* ============================================================================
* Switches
* ============================================================================
* ---- flip gate, hold ----
xflip    vdd 0 vcmr bpf tpf level vcmr off on off on on off ocosh_side
iflip    0      bpf   {itest}
rtpf     tpf    vcmr  1G

* ---- top-plate switch, track ----
xtop     vdd 0 level bpt tpt outt level off on on off off on ocosh_side
itop     0      tpt   {itest}
rbpt     bpt    level 1G
routt    outt   level 1G

* ---- output reset, parked ----
xreset   vdd 0 vcmr vcmr vcmr off on level outr rdyr ocosh
ireset   0      outr  {itest}

* ---- CMFB transmission gates, both sizes ----
xtgs     level  tgs   on  off vdd 0 cmfb_tg
itgs     0      tgs   {itest}
xtgl     level  tgl   on  off vdd 0 cmfb_tg wn=4 wp=8
itgl     0      tgl   {itest}

* ============================================================================
* Sweeps
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel 0.4 1.3 0.05
set forward = $curplot
alter iflip  dc = -10u
alter itop   dc = -10u
alter ireset dc = -10u
alter itgs   dc = -10u
alter itgl   dc = -10u
dc vlevel 0.4 1.3 0.05
let ron_flip  = ({$forward}.bpf  - v(bpf))/(2*itest)
let ron_top   = ({$forward}.tpt  - v(tpt))/(2*itest)
let ron_reset = ({$forward}.outr - v(outr))/(2*itest)
let ron_tgs   = ({$forward}.tgs  - v(tgs))/(2*itest)
let ron_tgl   = ({$forward}.tgl  - v(tgl))/(2*itest)
wrdata ron.txt ron_flip ron_top ron_reset ron_tgs ron_tgl

* ---- worst over each signal range ----
* The sweep runs from 0.4 V in steps of 50 mV. Flip gate and output reset
* span 0.6 to 1.2 V (points 4 to 16), the top plate VCM +-50 mV (9 to 11)
* and the CMFB gates 0.45 to 1.25 V (1 to 17), from VBCM to the outputs.
let ron_flip_ohm       = vecmax(ron_flip[4,16])
let ron_top_ohm        = vecmax(ron_top[9,11])
let ron_reset_ohm      = vecmax(ron_reset[4,16])
let ron_cmfb_small_ohm = vecmax(ron_tgs[1,17])
let ron_cmfb_large_ohm = vecmax(ron_tgl[1,17])
echo "ron_flip_ohm = $&ron_flip_ohm"
echo "ron_top_ohm = $&ron_top_ohm"
echo "ron_reset_ohm = $&ron_reset_ohm"
echo "ron_cmfb_small_ohm = $&ron_cmfb_small_ohm"
echo "ron_cmfb_large_ohm = $&ron_cmfb_large_ohm"
quit
.endc

.end

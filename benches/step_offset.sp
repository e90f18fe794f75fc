Ocosh hold error less the settled offset, for mismatch samples
* ============================================================================
* step_offset.sp  hold error with the settled offset removed
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* The clock and input follow the step bench up to the judged holds at the
* 6th, 7th and 8th falling edges (325, 375 and 425 ns, sampling -FS/2, +FS/2
* and -FS/2). The 8th hold then lasts 300 ns, and after one track a 300 ns
* hold of +FS/2 follows at 750 ns. The errors at the ends of the two long
* holds are the settled errors, and their mean is the offset.
.param edge     = 125p  fs = 1.2
.param trelease = 30n
.param tstop    = 1050n
.csparam fs     = {fs}
.csparam tstop  = {tstop}

* ============================================================================
* Supply, reference and control
* ============================================================================
vsup   vdd  0    {vdd}
vgnd   vss  0    0
vref   vcms 0    {vcm}
rvcm   vcms vcm  50
vpd    pds  0    pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rpd    pds  pd   50
vclk   clks 0    pwl(0 0
+ 49.9375n 0 50.0625n {vdd} 74.9375n {vdd} 75.0625n 0
+ 99.9375n 0 100.0625n {vdd} 124.9375n {vdd} 125.0625n 0
+ 149.9375n 0 150.0625n {vdd} 174.9375n {vdd} 175.0625n 0
+ 199.9375n 0 200.0625n {vdd} 224.9375n {vdd} 225.0625n 0
+ 249.9375n 0 250.0625n {vdd} 274.9375n {vdd} 275.0625n 0
+ 299.9375n 0 300.0625n {vdd} 324.9375n {vdd} 325.0625n 0
+ 349.9375n 0 350.0625n {vdd} 374.9375n {vdd} 375.0625n 0
+ 399.9375n 0 400.0625n {vdd} 424.9375n {vdd} 425.0625n 0
+ 724.9375n 0 725.0625n {vdd} 749.9375n {vdd} 750.0625n 0)
rclk   clks clk  50

* ============================================================================
* Input, +-FS/2 steps
* ============================================================================
vdiffp inps vcms pwl(0 {-fs/4}
+ 37.4375n {-fs/4} 37.5625n {fs/4}
+ 87.4375n {fs/4} 87.5625n {-fs/4}
+ 137.4375n {-fs/4} 137.5625n {fs/4}
+ 187.4375n {fs/4} 187.5625n {-fs/4}
+ 237.4375n {-fs/4} 237.5625n {fs/4}
+ 287.4375n {fs/4} 287.5625n {-fs/4}
+ 337.4375n {-fs/4} 337.5625n {fs/4}
+ 387.4375n {fs/4} 387.5625n {-fs/4}
+ 437.4375n {-fs/4} 437.5625n {fs/4}
+ 762.4375n {fs/4} 762.5625n {-fs/4})
vdiffn inns vcms pwl(0 {fs/4}
+ 37.4375n {fs/4} 37.5625n {-fs/4}
+ 87.4375n {-fs/4} 87.5625n {fs/4}
+ 137.4375n {fs/4} 137.5625n {-fs/4}
+ 187.4375n {-fs/4} 187.5625n {fs/4}
+ 237.4375n {fs/4} 237.5625n {-fs/4}
+ 287.4375n {-fs/4} 287.5625n {fs/4}
+ 337.4375n {fs/4} 337.5625n {-fs/4}
+ 387.4375n {-fs/4} 387.5625n {fs/4}
+ 437.4375n {fs/4} 437.5625n {-fs/4}
+ 762.4375n {-fs/4} 762.5625n {fs/4})
rinp   inps inp  50
rinn   inns inn  50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut   vdd vss inp inn vcm clk pd outp outn ocosh
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ============================================================================
* Run and measurements
* ============================================================================
.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
tran 20p $&tstop 0 20p

let half  = mean(v(vdd))/2
let vin   = v(inp) - v(inn)
let vout  = v(outp) - v(outn)
let valid = 1

* ---- sampled levels and errors ----
let t0s   = vector(4)
let vsamp = vector(4)
let h = 0
foreach edge 6 7 8 9
  let t0 = -1
  meas tran t0 when v(clk)=half fall=$edge
  let vs = 1e3
  meas tran vs find vin at=$&t0
  if (t0 < 0) | (abs(vs) > 10)
    let valid = 0
  end
  let t0s[h]   = t0
  let vsamp[h] = vs
  let h = h + 1
end
if valid = 1
  if (abs(vsamp[0] + 0.6) > 0.1) | (abs(vsamp[1] - 0.6) > 0.1) | (abs(vsamp[2] + 0.6) > 0.1) | (abs(vsamp[3] - 0.6) > 0.1)
    echo "step_offset: the holds did not sample -FS/2, +FS/2, -FS/2, +FS/2"
    let valid = 0
  end
end

* ---- settled errors ----
* Read 295 ns into each long hold, and 100 ns earlier to show that the
* error no longer moves.
if valid = 1
  let errm = vout - vsamp[2]
  let errp = vout - vsamp[3]
  let ta = t0s[2] + 295n
  let tb = t0s[2] + 195n
  let tc = t0s[3] + 295n
  let td = t0s[3] + 195n
  let em  = 1e3
  let emb = 1e3
  let ep  = 1e3
  let epb = 1e3
  meas tran em  find errm at=$&ta
  meas tran emb find errm at=$&tb
  meas tran ep  find errp at=$&tc
  meas tran epb find errp at=$&td
  if (abs(em) > 1) | (abs(emb) > 1) | (abs(ep) > 1) | (abs(epb) > 1)
    let valid = 0
  end
end

* ---- judged holds less the offset ----
if valid = 1
  let offset = (em + ep)/2
  let worst  = 0
  let h = 0
  while h < 3
    let tfrom = t0s[h] + 18n
    let tto   = t0s[h] + 24.5n
    let rest  = abs(vout - vsamp[h] - offset)
    let wn = -1
    meas tran wn max rest from=$&tfrom to=$&tto
    if wn < 0
      let valid = 0
    end
    let worst = max(worst, wn)
    let h = h + 1
  end
end

* ---- figures ----
if valid = 1
  let hold_err_nooffset_pct = 100*worst/fs
  let offset_mv             = 1e3*offset
  let gain_err_mv           = 1e3*(ep - em)/2
  let drift_uv              = 1e6*max(abs(em - emb), abs(ep - epb))
  echo "hold_err_nooffset_pct = $&hold_err_nooffset_pct"
  echo "offset_mv = $&offset_mv"
  echo "gain_err_mv = $&gain_err_mv"
  echo "drift_uv = $&drift_uv"
else
  echo "step_offset: the holds could not be measured"
end
let sim_us = tstop*1e6
echo "sim_us = $&sim_us"
rusage time
quit
.endc

.end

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
* Clock and input, +-FS/2 steps
* ============================================================================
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

* ============================================================================
* Run
* ============================================================================
.control
set num_threads=1
set judged = ( 6 7 8 9 )
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p $&tstop 0 100p
.endc

.include hold_step.inc

* ============================================================================
* Measurements
* ============================================================================
.control

* ---- sampled levels ----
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
* The window's extremes less the offset give the worst magnitude left.
if valid = 1
  let offset = (em + ep)/2
  let worst  = 0
  let h = 0
  while h < 3
    let worst = max(worst, max(errhigh[h] - offset, offset - errlow[h]))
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

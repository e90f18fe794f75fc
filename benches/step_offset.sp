Ocosh hold error less the settled offset, for mismatch samples
* ============================================================================
* step_offset.sp  hold error with the settled offset removed
* ============================================================================
.include ../netlist/ocosh.spice

* ============================================================================
* Timing
* ============================================================================
* The clock and input follow the step bench up to the judged holds at the
* 14th, 15th and 16th falling edges (725, 775 and 825 ns, sampling -FS/2,
* +FS/2 and -FS/2), the first three after RDY. The 16th hold then lasts
* 300 ns, and after one track a 300 ns hold of +FS/2 follows at 1150 ns. The
* errors at the ends of the two long holds are the settled errors, and their
* mean is the offset.
.param edge     = 125p  fs = 1.2
.param trelease = 30n
.param tstop    = 1450n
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
+ 449.9375n 0 450.0625n {vdd} 474.9375n {vdd} 475.0625n 0
+ 499.9375n 0 500.0625n {vdd} 524.9375n {vdd} 525.0625n 0
+ 549.9375n 0 550.0625n {vdd} 574.9375n {vdd} 575.0625n 0
+ 599.9375n 0 600.0625n {vdd} 624.9375n {vdd} 625.0625n 0
+ 649.9375n 0 650.0625n {vdd} 674.9375n {vdd} 675.0625n 0
+ 699.9375n 0 700.0625n {vdd} 724.9375n {vdd} 725.0625n 0
+ 749.9375n 0 750.0625n {vdd} 774.9375n {vdd} 775.0625n 0
+ 799.9375n 0 800.0625n {vdd} 824.9375n {vdd} 825.0625n 0
+ 1124.9375n 0 1125.0625n {vdd} 1149.9375n {vdd} 1150.0625n 0)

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
+ 487.4375n {fs/4} 487.5625n {-fs/4}
+ 537.4375n {-fs/4} 537.5625n {fs/4}
+ 587.4375n {fs/4} 587.5625n {-fs/4}
+ 637.4375n {-fs/4} 637.5625n {fs/4}
+ 687.4375n {fs/4} 687.5625n {-fs/4}
+ 737.4375n {-fs/4} 737.5625n {fs/4}
+ 787.4375n {fs/4} 787.5625n {-fs/4}
+ 837.4375n {-fs/4} 837.5625n {fs/4}
+ 1162.4375n {fs/4} 1162.5625n {-fs/4})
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
+ 487.4375n {-fs/4} 487.5625n {fs/4}
+ 537.4375n {fs/4} 537.5625n {-fs/4}
+ 587.4375n {-fs/4} 587.5625n {fs/4}
+ 637.4375n {fs/4} 637.5625n {-fs/4}
+ 687.4375n {-fs/4} 687.5625n {fs/4}
+ 737.4375n {fs/4} 737.5625n {-fs/4}
+ 787.4375n {-fs/4} 787.5625n {fs/4}
+ 837.4375n {fs/4} 837.5625n {-fs/4}
+ 1162.4375n {-fs/4} 1162.5625n {fs/4})

* ============================================================================
* Run
* ============================================================================
.control
set num_threads=1
set judged = ( 14 15 16 17 )
save v(vdd) v(clk) v(rdy) v(inp) v(inn) v(outp) v(outn)
* A 0.5 ns step limit read hold_err_nooffset within 1e-3 %FS and the offset
* within 6 uV of 100 ps runs (all 24 mismatch runs), in a third of the time.
tran 100p $&tstop 0 0.5n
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

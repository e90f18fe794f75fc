# Ocosh

Ocosh is a 10-bit, 20 MS/s fully differential flip-around track-and-hold for the ADC front
end of an industrial sensor chip. It is built from SKY130 1.8 V devices and works from 1.71
to 1.89 V and -40 to 125 C. Each side samples its input onto a 1 pF MIM capacitor through a
bootstrapped switch and, in hold, flips the same capacitor around the hold amplifier, which
drives a 1 pF load. Full scale is 1.2 Vpp differential. The hold amplifier is a
folded-cascode first stage and a class-A second stage with hybrid compensation: Cc2 from each
output to the low-impedance NMOS cascode source, and a small Miller capacitor Cc1 across each
second stage.

## 1. Block diagram

The INP side is drawn below. The INN side mirrors it, with its top plate on the ota's INP.

```
            P1 (track)                 Cs 1 pF
 INP --[bootsw]--+--------------------||-------- TPP ----> ota INN
                 |  bottom plate          top plate |
                 |                          [lvt NMOS, P1E] to VCM
                 +--[flip gate, P2]--+
                                     |
             ota OUTP ---------------+------> OUTP (1 pF load)
             output reset (P1E) joins OUTP and OUTN

 CLK, PD --> ctrl --> EN_BIAS, RUN, RDY (output)
 CLK, !RUN -> clkgen --> P1 P1B P1E P1EB P2 P2B PARK
 !EN_BIAS --> bias ----> IBIAS --> ota (first-stage reset on P1E)
 OUTP, OUTN, VCM, VBCM, PARK --> cmfb --> CMC --> ota second-stage loads

 ota: drawn (layout/ota.py) and simulated from its extraction, with its
      parallel fingers merged (tools/merge_fingers.py), in every bench;
 ctrl: synthesised SystemVerilog, simulated as kit standard cells;
      every other block: schematic with estimated wire loads
```

The top-level ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V; VSS is also the substrate |
| INP, INN | input | differential input, VCM +-0.3 V a side |
| VCM | input | common-mode reference, 0.9 V |
| CLK | input | 1 to 20 MHz clock, high for track; the sample is taken at its falling edge |
| PD | input | power-down; high parks the clocks and turns the bias off at once; must be high while VDD ramps, as ctrl has no power-on reset (Ocosh datasheet, section 7.2) |
| OUTP, OUTN | output | held output, valid from 18 to 24.5 ns after the falling edge of CLK |
| RDY | output | high from the 14th rising CLK edge after PD falls; every hold that begins after it is valid |

The circuit is described in *Ocosh circuit design*, the sequencer in *Ocosh power-up sequencer*, its review in *Ocosh design review*, the
failures met on the way in *Ocosh design failures*, and the crossing runs in *Ocosh
crossings* (all under `doc/`). The datasheet, *Ocosh datasheet*, gives the pins, timing, power-up sequence and electrical characteristics, with its table made by `make characteristics` and its curves by `make plots`. The drawn hold amplifier is shown below (`doc/ota_layout.png`,
from the GDS that `make layout` writes).

![ota layout](doc/ota_layout.png)

## 2. Results

The table below gives every row of the specification and the project's own rows with the
worst value over the corners and conditions that the row names, its margin to the limit and
the run that made it. "CI run" is the whole sign-off of this revision's CI job (`.ci/run`)
on a clean clone, in which the ota is the extracted layout (capacitance only), ctrl is its
gate netlist of kit standard cells on transistors, and every other block is the schematic with
estimated wire loads. The model rows come from the model's block runs at each corner, and
model_agreement compares the model with the step bench run on transistors at the same corner.

| Row | Limit | Worst value | At | Margin | Source and run |
|---|---|---|---|---|---|
| dc_gain | >= 66 dB | 75.449 dB | ff_hot | 9.449 dB | extracted ota, other blocks schematic, ota_ol, CI run, 5 runs |
| phase_margin | >= 55 deg | 81.972 deg | ff_hot | 26.97 deg | extracted ota, other blocks schematic, hold_loop, CI run, 5 runs |
| hold_error | <= 0.1 %FS | 0.020122 %FS | ss_hot | 0.07988 %FS | extracted ota, other blocks schematic, step, CI run, 5 runs |
| hold_error_tt | <= 0.1 %FS | 0.0075411 %FS | tt | 0.09246 %FS | extracted ota, other blocks schematic, step, CI run, 1 run |
| sfdr | >= 60 dBc | 97.28 dBc | tt | 37.28 dBc | extracted ota, other blocks schematic, sfdr, CI run, 1 run |
| rej_vdd | >= 36 dB | 60.353 dB | tt ftone 5 MHz sample 5 | 24.35 dB | extracted ota, other blocks schematic, rej_vdd, CI run, 8 runs |
| rej_gnd | >= 36 dB | 67.283 dB | tt ftone 5 MHz sample 6 | 31.28 dB | extracted ota, other blocks schematic, rej_gnd, CI run, 8 runs |
| noise | <= 250 uV | 218.59 uV | ff_cold | 31.41 uV | model, model, CI run, 5 runs |
| power | <= 12 mW | 7.6669 mW | tt | 4.333 mW | extracted ota, other blocks schematic, sfdr, CI run, 1 run |
| model_agreement | <= 0.03 %FS | 0.0054348 %FS | ss_hot | 0.02457 %FS | model, model, CI run, 5 runs |
| switch_stress | <= 1.95 V | 1.9233 V | ff_hot | 0.0267 V | extracted ota, other blocks schematic, step, CI run, 5 runs |
| cm_phase_margin | >= 45 deg | 55.081 deg | ss_cold | 10.08 deg | extracted ota, other blocks schematic, cm_loop, CI run, 5 runs |
| startup | <= 0.1 %FS | 0.020469 %FS | ss_hot tramp 1 us | 0.07953 %FS | extracted ota, other blocks schematic, powerup, CI run, 10 runs |
| logic_bench | <= 0 | 0 | tt | 0 | RTL, logic, CI run, 1 run |
| logic_checks | >= 200 | 13318 | tt | 1.312e+04 | RTL, logic, CI run, 1 run |
| logic_reset | <= 0 | 0 | tt | 0 | RTL, logic, CI run, 1 run |
| flow_violations | <= 0 | 0 | tt | 0 | routed layout, flow, CI run, 1 run |
| flow_setup | >= 0 ns | 37.386 ns | tt | 37.39 ns | routed layout, flow, CI run, 1 run |
| flow_hold | >= 0 ns | 0.204 ns | tt | 0.204 ns | routed layout, flow, CI run, 1 run |
| sfdr_model (stretch) | >= 66 dBc | 117.53 dBc | tt | 51.53 dBc | model, model, CI run, 1 run |
| rej_vdd_45m (stretch) | >= 30 dB | 53.364 dB | tt ftone 45 MHz sample 5 | 23.36 dB | extracted ota, other blocks schematic, rej_vdd, CI run, 8 runs |
| rej_gnd_45m (stretch) | >= 30 dB | 60.393 dB | tt ftone 45 MHz sample 6 | 30.39 dB | extracted ota, other blocks schematic, rej_gnd, CI run, 8 runs |
| hold_error_nooffset (own) | <= 0.1 %FS | 0.015206 %FS | ff_hot sample 4 | 0.08479 %FS | extracted ota, other blocks schematic, step_offset, CI run, 16 runs |
| hold_error_nooffset_tt (own) | <= 0.1 %FS | 0.01076 %FS | tt sample 3 | 0.08924 %FS | extracted ota, other blocks schematic, step_offset, CI run, 32 runs |
| offset_3sigma (own) | -10 to 10 mV | 6.5198 mV | tt 3sigma of 32 samples | 3.48 mV | extracted ota, other blocks schematic, step_offset, CI run, 2 runs |
| cm_recovery (own) | <= 30 mV | 17.837 mV | ss_hot | 12.16 mV | extracted ota, other blocks schematic, cm_kick, CI run, 5 runs |
| reset_residue (own) | <= 1.2 mV | 0.15139 mV | ss_cold | 1.049 mV | extracted ota, other blocks schematic, step, CI run, 5 runs |
| top_plate_settling (own) | <= 0.3 mV | 0.1882 mV | ff_hot | 0.1118 mV | extracted ota, other blocks schematic, step, CI run, 5 runs |
| noise_estimate (own) | <= 250 uV | 218.59 uV | ff_cold | 31.41 uV | extracted ota, other blocks schematic, hold_loop, CI run, 10 runs |
| out_cm_op (own) | 0.87 to 0.93 V | 0.89242 V | ss_cold | 0.02242 V | extracted ota, other blocks schematic, hold_loop, CI run, 5 runs |
| ready_hold_error (own) | <= 0.1 %FS | 0.02039 %FS | ss_hot tramp 1 us | 0.07961 %FS | extracted ota, other blocks schematic, powerup, CI run, 10 runs |
| ready_cm_error (own) | <= 30 mV | 12.696 mV | ss_cold tramp 0.01 us | 17.3 mV | extracted ota, other blocks schematic, powerup, CI run, 10 runs |
| ctrl_run_delay (own) | >= 8 cycles | 10 cycles | tt | 2 cycles | schematic (ctrl gate netlist on transistors), ctrl_gates, CI run, 5 runs |
| ctrl_rdy_delay (own) | exactly 2 cycles | 2 cycles | tt |  | schematic (ctrl gate netlist on transistors), ctrl_gates, CI run, 5 runs |
| ctrl_parked (own) | <= 0.18 V | 0.076841 V | ss_cold | 0.1032 V | schematic (ctrl gate netlist on transistors), ctrl_gates, CI run, 5 runs |
| device_stress (own) | <= 1.95 V | 1.9283 V | ff_cold | 0.0217 V | extracted ota, other blocks schematic, step, CI run, 5 runs |
| device_stress_tone (own) | <= 1.95 V | 1.9456 V | ff_cold ttone 2.5e-08 vtone 0.02 | 0.0044 V | extracted ota, other blocks schematic, step, CI run, 2 runs |
| junction_forward (own) | <= 0.3 V | 0.28544 V | ss_hot | 0.01456 V | extracted ota, other blocks schematic, step, CI run, 5 runs |
| junction_forward_powerup (own) | <= 0.3 V | 0.28936 V | ss_hot tramp 0.01 us | 0.01064 V | extracted ota, other blocks schematic, powerup, CI run, 10 runs |
| ramp_junction_current (own) | <= 10 uA | 1.796 uA | ff_hot tramp 0.01 us | 8.204 uA | extracted ota, other blocks schematic, powerup, CI run, 10 runs |

Every row is met, and `signoff/pending`, which CI prints, is empty. The drawn ota is also
signed off alone in `signoff/ota.toml`: its DRC (KLayout and Magic), LVS (netgen) and
extraction pass, and the row ota_dc_gain reads 75.4 dB at worst (ff_hot, 20 uA bench bias)
against 66 dB. These come from the same CI run. The logic and flow rows run at no corner,
and the table places them at tt only because the sign-off files them there.

## 3. Set-up and use

On a machine with the tools of section 4, two commands do all the set-up. The first builds the
ota layout and runs the main job, the whole circuit at typical (the step and sfdr benches,
printing their figures). The second runs the tests and the whole sign-off.

```
make main
make test
```

`make test` runs the pytest tests of the project's own measurements, builds the ota layout
(`make layout`), runs `signoff run` on `signoff/ocosh.toml` (the whole circuit at every
corner) and on `signoff/ota.toml` (the drawn ota: DRC, LVS, extraction and its own row), and
prints `signoff/pending`. The CI job took 23 minutes on 8 cores with one job a core and
9,232 CPU seconds in all (CI run), within its 30-minute and 12,000-second aims, so that a
2-core machine still finishes inside CI's 120-minute limit. `make char` remakes the sizing tables in `char/tables`, and
`make crossings` reruns the crossing benches outside CI and rewrites `doc/crossings.rst`.
`make logic-bench` runs ctrl's Icarus testbenches, `make flow` its OpenROAD flow, and
`make ctrl-spice` copies the flow's gate netlist to `netlist/ctrl.spice`. `make plots` remakes
the datasheet's curves and `make characteristics` its table from a sign-off run.
While designing, one bench runs at one corner with
`signoff sim signoff/ocosh.toml BENCH --corner tt`.

## 4. Required tools

The project needs the tools below.

| Tool | Used for |
|---|---|
| `signoff` (1.6c here) | the sign-off: it runs every bench at every corner and judges each row |
| ngspice (45 here) | every simulation |
| SKY130 PDK under `$PDK_ROOT` | device models, DRC decks and Magic's technology |
| Magic, netgen and KLayout | DRC, LVS and extraction of the ota, run by `signoff` |
| Python 3 with numpy, gdstk, matplotlib and pytest (`requirements.txt`) | `layout/ota.py`, `benches/spectrum.py`, `benches/stress.py`, `model/`, `tools/`, `char/run.py` and the tests |
| Icarus Verilog (`iverilog`, `vvp`) | ctrl's logic testbenches |
| Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (sky130hd) | ctrl's synthesis, placement, routing and timing (`flow/run.sh`) |
| GNU make and patch | the targets above; `signoff` plants the faults with patch |

`signoff` decides whether the design is done. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 5. Files

The project is laid out as below.

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block: ota, cmfb, bias, bootsw, clkgen, and the top level ocosh; `ctrl.spice` is generated from the flow's synthesis |
| `rtl/` | `ctrl.sv`, the power-up sequencer |
| `flow/` | the OpenROAD flow script, configuration, constraints and timing script of ctrl |
| `layout/` | `ota.py`, the gdstk script that draws the ota, and `snapshot.py`, which renders `doc/ota_layout.png` |
| `benches/` | ngspice testbenches, their shared include files, `spectrum.py`, the SFDR measurement, and `stress.py`, the terminal stress and junction bias of every device |
| `signoff/` | `ocosh.toml` (benches, the project's own rows and the planted circuit fault), `ota.toml` (the drawn ota, its bench and the planted layout fault), the locked `ocosh.limits.toml` and `ota.limits.toml`, and `pending` |
| `crossings/` | the crossing corners and benches that `make crossings` runs |
| `char/` | decks and script that make the gm/ID, inverter and switch tables, and the tables |
| `model/` | the model of hold error, settling, noise and SFDR, and `run.py`, its bench at each corner |
| `tests/` | tests of the project's own measurements and tools; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `tools/` | `merge_fingers.py` (the ota's extraction with its parallel fingers merged, run by `make layout`), `cputime.py` (CPU seconds of each sign-off run and bench), `crossings.py` (the crossing runs and their tables), `ctrl_spice.py` (ctrl's gate netlist as SPICE), `characteristics.py` and `plots.py` (the datasheet's table and curves) |
| `doc/` | datasheet, circuit design, power-up sequencer, design review, design failures, crossings, and the PNG curves and layout picture |
| `.ci/run` | the CI job |

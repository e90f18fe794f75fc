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
| PD | input | power-down; high parks the clocks and turns the bias off at once |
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
| dc_gain | >= 66 dB | 75.5 dB | ff_hot | 9.5 dB | extracted ota, ota_ol, CI run, 5 values |
| phase_margin | >= 55 deg | 81.6 deg | ff_hot | 26.6 deg | extracted ota, hold_loop, CI run, 5 values |
| hold_error | <= 0.1 %FS | 0.0207 %FS | ss_hot | 0.0793 %FS | extracted ota, ctrl in transistors, step, CI run, 5 values |
| hold_error_tt | <= 0.1 %FS | 0.0075 %FS | tt | 0.0925 %FS | extracted ota, ctrl in transistors, step, CI run |
| sfdr | >= 60 dBc | 89.4 dBc | tt | 29.4 dBc | extracted ota, ctrl in transistors, sfdr, CI run |
| rej_vdd | >= 36 dB | 59.6 dB | tt sample 3 | 23.6 dB | extracted ota, ctrl in transistors, rej_vdd, CI run, 8 values |
| rej_gnd | >= 36 dB | 71.2 dB | tt sample 6 | 35.2 dB | extracted ota, ctrl in transistors, rej_gnd, CI run, 8 values |
| noise | <= 250 uV | 219.1 uV | ff_hot, 125 C | 30.9 uV | model (estimate from .noise and kT/C), extracted ota blocks, CI run, 5 values |
| power | <= 12 mW | 7.65 mW | tt | 4.35 mW | extracted ota, ctrl in transistors, sfdr, CI run |
| model_agreement | <= 0.03 %FS | 0.0064 %FS | ss_hot | 0.0236 %FS | model against the step bench, extracted ota, CI run, 5 values |
| switch_stress | <= 1.95 V | 1.9437 V | ff_cold | 0.0063 V | extracted ota, ctrl in transistors, step, CI run, 5 values |
| cm_phase_margin | >= 45 deg | 55.1 deg | ss_cold | 10.1 deg | extracted ota (first-stage loop on the schematic core), cm_loop, CI run, 5 values |
| startup | <= 0.1 %FS | 0.0140 %FS | ff_hot tramp 1e-08 | 0.0860 %FS | extracted ota, ctrl in transistors, powerup, CI run, 10 values |
| logic_bench | = 0 | 0 | no corner | 0 | RTL, Icarus, logic, CI run |
| logic_checks | >= 200 | 13318 | no corner | 13118 | RTL, Icarus, logic, CI run |
| logic_reset | = 0 | 0 | no corner | 0 | RTL, Icarus, logic, CI run |
| flow_violations | = 0 | 0 | no corner | 0 | routed ctrl, flow, CI run |
| flow_setup | >= 0 ns | 37.386 ns | no corner | 37.386 ns | routed ctrl, slow and fast with 5 % derate, flow, CI run |
| flow_hold | >= 0 ns | 0.204 ns | no corner | 0.204 ns | routed ctrl, slow and fast with 5 % derate, flow, CI run |
| sfdr_model (stretch) | >= 66 dBc | 117.9 dBc | tt | 51.9 dBc | model, extracted ota blocks, CI run |
| rej_vdd_45m (stretch) | >= 30 dB | 46.3 dB | tt sample 8 | 16.3 dB | extracted ota, ctrl in transistors, rej_vdd, CI run, 8 values |
| rej_gnd_45m (stretch) | >= 30 dB | 64.6 dB | tt sample 6 | 34.6 dB | extracted ota, ctrl in transistors, rej_gnd, CI run, 8 values |
| hold_error_nooffset (own) | <= 0.1 %FS | 0.0160 %FS | ff_hot sample 3 | 0.0840 %FS | extracted ota, ctrl in transistors, step_offset, CI run, 24 values |
| cm_recovery (own) | <= 30 mV | 16.0 mV | ss_hot | 14.0 mV | extracted ota, ctrl in transistors, cm_kick, CI run, 5 values |
| reset_residue (own) | <= 1.2 mV | 0.090 mV | ss_cold | 1.110 mV | extracted ota, ctrl in transistors, step, CI run, 5 values |
| top_plate_settling (own) | <= 0.3 mV | 0.162 mV | ff_hot | 0.138 mV | extracted ota, ctrl in transistors, step, CI run, 5 values |
| noise_estimate (own) | <= 250 uV | 219.1 uV | ff_hot, 125 C, 1.89 V | 30.9 uV | extracted ota, hold_loop, CI run, 10 values |
| out_cm_op (own) | 0.87 to 0.93 V | 0.8923 V | ss_cold | 0.0223 V | extracted ota, hold_loop, CI run, 5 values |
| ready_hold_error (own) | <= 0.1 %FS | 0.0202 %FS | ss_hot tramp 1e-08 | 0.0798 %FS | extracted ota, ctrl in transistors, powerup, CI run, 10 values |
| ready_cm_error (own) | <= 30 mV | 13.2 mV | ss_cold tramp 1e-06 | 16.8 mV | extracted ota, ctrl in transistors, powerup, CI run, 10 values |
| ctrl_run_delay (own) | >= 8 cycles | 10 cycles | ff_cold | 2 cycles | ctrl alone on transistors, ctrl_gates, CI run, 5 values |
| ctrl_rdy_delay (own) | = 2 cycles | 2 cycles | tt | 0 cycles | ctrl alone on transistors, ctrl_gates, CI run, 5 values |
| ctrl_parked (own) | <= 0.18 V | 0.0768 V | ss_cold | 0.1032 V | ctrl alone on transistors, ctrl_gates, CI run, 5 values |

Every row is met. What is still open (the CI time) is listed in `signoff/pending`, which CI
prints. The drawn ota is also signed off alone in
`signoff/ota.toml`: its DRC (KLayout and Magic), LVS (netgen) and extraction pass, and the row ota_dc_gain reads 75.5 dB at worst (ff_hot, 20 uA bench bias) against 66 dB. The cell is 175 by 203 um (35,601 um2) with 3,770 fF of wiring capacitance. These come from the same CI run.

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
prints `signoff/pending`. The CI job took 54 minutes on 8 cores with one job a core (CI run),
within CI's 120-minute limit but over its 30-minute aim (pending entry ci-time). `make char` remakes the sizing tables in `char/tables`, and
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

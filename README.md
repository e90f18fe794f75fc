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

 CLK, PD --> clkgen --> P1 P1B P1E P1EB P2 P2B PARK
 PD -------> bias ----> IBIAS --> ota (first-stage reset on P1E)
 OUTP, OUTN, VCM, VBCM, PARK --> cmfb --> CMC --> ota second-stage loads
```

The top-level ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V; VSS is also the substrate |
| INP, INN | input | differential input, VCM +-0.3 V a side |
| VCM | input | common-mode reference, 0.9 V |
| CLK | input | 20 MHz clock, high for track; the sample is taken at its falling edge |
| PD | input | power-down; high parks the clocks and turns the bias off |
| OUTP, OUTN | output | held output, valid from 18 to 24.5 ns after the falling edge of CLK |

The circuit is described in *Ocosh circuit design*, its review in *Ocosh design review*, and
the failures met on the way in *Ocosh design failures* (all under `doc/`).

## 2. Results

The table below gives every row of the specification and the project's own rows with the
worst value over the corners that the row names. All values come from the schematic with
estimated wire loads, in the sign-off run `signoff run signoff/ocosh.toml` of this revision
(CI, 8 cores). Nothing is extracted yet, although the specification asks for the gain and
phase margin on the extracted amplifier core.

| Row | Limit | Worst value | At | Source |
|---|---|---|---|---|
| dc_gain | >= 66 dB | 78.3 dB | ss_hot | schematic, ota_ol |
| phase_margin | >= 55 deg | 80.5 deg | ff_cold | schematic, hold_loop |
| hold_error | <= 0.1 %FS | 0.0088 %FS | ss_hot | schematic, step |
| hold_error_tt | <= 0.1 %FS | 0.0058 %FS | tt | schematic, step |
| sfdr | >= 60 dBc | 100.2 dBc | tt | schematic, sfdr |
| rej_vdd | >= 36 dB | 67.8 dB | tt, 8 mismatch samples | schematic, rej_vdd |
| rej_gnd | >= 36 dB | 70.6 dB | tt, 8 mismatch samples | schematic, rej_gnd |
| noise | <= 250 uV | not measured (pending) | | the model is not built yet |
| power | <= 12 mW | 5.65 mW | tt | schematic, sfdr |
| model_agreement | <= 0.03 %FS | not measured (pending) | | the model is not built yet |
| switch_stress | <= 1.95 V | 1.944 V | ff_cold | schematic, step |
| cm_phase_margin | >= 45 deg | 57.1 deg | tt | schematic, cm_loop |
| startup | <= 0.1 %FS | 0.0086 %FS | ss_hot, tramp 1 us | schematic, powerup |
| logic_bench, logic_checks, logic_reset | | not measured (pending) | | the power-up sequencer is not built yet |
| flow_violations, flow_setup, flow_hold | | not measured (pending) | | the power-up sequencer is not built yet |
| sfdr_model (stretch) | >= 66 dBc | not measured | | the model is not built yet |
| rej_vdd_45m (stretch) | >= 30 dB | 52.1 dB | tt, 8 mismatch samples | schematic, rej_vdd |
| rej_gnd_45m (stretch) | >= 30 dB | 63.8 dB | tt, 8 mismatch samples | schematic, rej_gnd |
| hold_error_nooffset (own) | <= 0.1 %FS | 0.0065 %FS | tt, 8 mismatch samples | schematic, step_offset |
| cm_recovery (own) | <= 30 mV | 6.1 mV | ss_hot | schematic, cm_kick |
| reset_residue (own) | <= 1.2 mV | 0.072 mV | ss_hot | schematic, step |
| top_plate_settling (own) | <= 0.3 mV | 0.204 mV | tt | schematic, step |
| out_cm_op (own) | 0.87 to 0.93 V | 0.894 V | ss_hot | schematic, hold_loop |

The rows that are not measured yet, and the parts not built yet, are listed in
`signoff/pending`, which CI prints.

## 3. Set-up and use

On a machine with the tools of section 4, two commands do all the set-up. The first runs the
main job, the whole circuit at typical (the step and sfdr benches, printing their figures).
The second runs the tests and the whole sign-off.

```
make main
make test
```

`make test` runs the pytest tests of the project's own measurements and then
`signoff run signoff/ocosh.toml` at every corner, and prints `signoff/pending`. `make char`
remakes the sizing tables in `char/tables`. While designing, one bench runs at one corner with
`signoff sim signoff/ocosh.toml BENCH --corner tt`.

## 4. Required tools

The project needs the tools below.

| Tool | Used for |
|---|---|
| `signoff` (1.6c here) | the sign-off: it runs every bench at every corner and judges each row |
| ngspice (45 here) | every simulation |
| SKY130 PDK under `$PDK_ROOT` | device models |
| Python 3 with numpy and pytest (`requirements.txt`) | `benches/spectrum.py`, `tools/cputime.py`, `char/run.py` and the tests |
| GNU make | the targets above |

`signoff` decides whether the design is done. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 5. Files

The project is laid out as below.

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block: ota, cmfb, bias, bootsw, clkgen, and the top level ocosh |
| `benches/` | ngspice testbenches and `spectrum.py`, the SFDR measurement |
| `signoff/` | `ocosh.toml` (benches and the project's own rows), `ocosh.limits.toml` (the specification's rows, locked), `pending` |
| `char/` | decks and script that make the gm/ID, inverter and switch tables, and the tables |
| `tests/` | tests of `spectrum.py` and `tools/cputime.py`; `tests/cases/` holds their inputs |
| `tools/cputime.py` | CPU seconds per simulated microsecond of each sign-off run |
| `doc/` | circuit design, design review and design failures |
| `.ci/run` | the CI job |

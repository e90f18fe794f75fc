# Sizing tables

The circuits are sized from the tables in `tables/`, which `run.py` makes in ngspice from
the kit's models at the four corners of the specification. `make char` remakes them. The
script takes the kit from `$PDK_ROOT`, reads the corners from `signoff/ocosh.limits.toml`,
runs at most two ngspice processes at once and works in `build/char/`. Each table begins
with the script, deck and corner that made it.

## 1. gm/ID tables

Each device is swept once per length and corner (`gmid.sp`), with W = 5 um, source and
body on ground and the drain at 0.6 V and 0.9 V (magnitudes for PMOS). The points are
interpolated to whole values of gm/ID on the strong-inversion side of the peak.

The files and their columns are listed below.

| File | Columns |
|---|---|
| `gmid_DEVICE_CORNER.csv` | `l_um`, `vds_v`, `gm_id` (1/V), `id_w_ua_um`, `gm_gds`, `ft_ghz` (gm / 2 pi Cgg), `vdsat_v`, `vgs_v` |

The devices are `nfet_01v8`, `nfet_01v8_lvt` and `pfet_01v8` at L = 0.15, 0.35, 0.5 and
1 um, and `pfet_01v8_lvt` from L = 0.35 um.

## 2. Inverter delay

`inverter.sp` drives each inverter under test from an inverter of its own size and loads
it with a fanout of 1, 2, 4 or 8 of its own size, or with one copy and 30 fF. All devices
have L = 0.15 um and Wp = 2 Wn, and the supply is the corner's.

| File | Columns |
|---|---|
| `inverter_CORNER.csv` | `wn_um`, `wp_um`, `fanout`, `load_ff`, `tpd_rise_ps`, `tpd_fall_ps`, `t_rise_ps`, `t_fall_ps` (10 to 90 %) |

## 3. Switch resistance

`switch.sp` passes a 10 mV drop through 10 um switches at levels from 0.2 V to 0.2 V
below the supply. NMOS gates are at the corner's supply and PMOS gates at ground. The
mid-rail switches are judged on `switch_ss_cold.csv`.

| Column | Switch |
|---|---|
| `ron_nlvt_body_source` | `nfet_01v8_lvt`, L = 0.15 um, body on the source |
| `ron_nlvt_body_ground` | `nfet_01v8_lvt`, L = 0.15 um, body on ground |
| `ron_nfet_body_ground` | `nfet_01v8`, L = 0.15 um, body on ground |
| `ron_plvt_well_source` | `pfet_01v8_lvt`, L = 0.35 um, n-well on the source |
| `ron_plvt_well_supply` | `pfet_01v8_lvt`, L = 0.35 um, n-well on the supply |
| `ron_tg_lvt_body_source` | both lvt devices in parallel, bodies on the source |

The decks hold MOS devices only, so the corners' resistor and capacitor settings do not
enter the tables.

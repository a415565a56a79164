# Triad

Triad is a three-way series-combined voltage-mode class-D digital power amplifier for a 2.0 GHz transmitter on IHP SG13G2, delivered as a hard macro. A 5-bit level code l from 0 to 18 sets the output. The encoder splits l into three PWM streams by interleaved decomposition (frames of six slots of four carrier cycles, way offsets of two slots), and each way drives its own primary of an off-chip balun whose secondaries are in series into 25 ohm differential. Each way has a 3-bit amplitude trim, set by the production procedure in `model/trim.py`.

```
 rf_p/rf_n ──► squarer ──► clk_p/clk_n ──────────┬───────────┬───────────┐
 slot_clk ──► encoder ──► pwm0..2 ──► way 0      way 1       way 2   (gate + predriver)
 code[4:0]    (SystemVerilog)          │           │           │
 rst_n ─────── asynchronous park ──────┤           │           │
 trim0..2[2:0] ────────────────────────┼───────────┼───────────┤
                                       ▼           ▼           ▼
             output_stage: last driver stage, bridge, trim and park segments (vpa)
                                  out0_p/n     out1_p/n     out2_p/n
                                       └──── balun (off chip) ────┘──► 25 ohm
```

The leaf cells are xschem schematics in `xschem/` (squarer, gate, predriver, output_stage), the levels above them are SPICE in `spice/` (way, core, and the macro `triad` with the co-simulated encoder and its kit standard-cell buffers), and the encoder is `rtl/encoder.sv`.

## Results

Nothing is drawn yet, so every figure comes from a schematic simulation in ngspice and none from an extracted layout. Rows that are not met are listed, with their reasons, in `signoff/pending`.

The figures below are from the CI run of commit 4406856 (`bash .ci/run` on a clean clone, which ends in `signoff run signoff/triad.toml`), all on schematic netlists. The worst corner is given, with the spread over the corners or samples that the row names.

| row | limit | result | worst at | range | status |
|---|---|---|---|---|---|
| pout_full_scale (fullscale.pout_dbm) | at least 16 dBm | 16.34 dBm | ss_hot | 16.34 to 18.13 | met on the schematic, not extracted |
| pae_full_scale (fullscale.pae_pct) | at least 20% | 27.4% | ss_hot | 27.4 to 29.2 | met on the schematic, not extracted |
| pae_stretch (fullscale.pae_pct) | at least 30% | 27.4% | ss_hot | 27.4 to 29.2 | stretch, missed |
| power_total_typical (fullscale.ptotal_mw) | at most 250 mW | 209.6 mW | tt | | met |
| vpeak_l18 (stress.vpeak_l18_v) | at most 1.4 V | 1.48 V | ss_cold | 1.41 to 1.48 | missed, pending |
| vpeak_l14 (stress.vpeak_l14_v) | at most 1.4 V | 1.49 V | ss_cold | 1.42 to 1.49 | missed, pending |
| vpeak_unpark (stress.vpeak_unpark_v) | at most 1.4 V | 1.29 V | ff_cold | 1.19 to 1.29 | met |
| trim_spread_after (trim.spread_after_pct) | at most 2% | 0.60% | tt, 10 samples | 0.19 to 0.60 | met |
| trim_spread_before (trim.spread_before_pct) | printed | 0.91% | tt, 10 samples | 0.19 to 0.91 | printed |
| level_error_after_trim (trim.level_error_lsb) | at most 0.5 LSB | | | | not built (model), pending |
| model_agreement (model.error_db) | at most 0.5 dB | | | | not built, pending |
| two_tone_coding_efficiency (twotone.inband_pct) | at least 80% | | | | stretch, not built |
| function_every_corner (function.cycle_errors) | 0 cycles | 0 | every corner | 0 | met |
| level_sweep_typical (sweep.level_error_lsb) | at most 0.5 LSB | 0.16 LSB | tt | | met |
| squarer_startup (startup.time_ns) | at most 100 ns | 13.0 ns | ss_cold | 6.0 to 13.0 | met |
| squarer_phase_margin (stability.phase_margin_deg) | at least 45 deg | 77.5 deg | ss_cold | 77.5 to 82.6 | met |
| encoder rows (encoder, flow benches) | | | | | not built, pending |
| park_ramp_out, park_stop_out (project rows) | at most 0.1 V | 0.029 V | ss_hot | 0.002 to 0.029 | met |
| park_ramp_ibridge, park_stop_ibridge (project rows) | at most 100 uA | 3.8 uA | ff_cold | 0.2 to 3.8 | met |
| trim_steps (project row, trimtable.step_errors) | 0 errors | 0 | tt | | met |

At full scale and tt the macro takes 48.9 mW from vdd and 160.7 mW from vpa (209.6 mW in all), and delivers 17.88 dBm. The encoder runs in co-simulation and draws no supply current, so it is left out of these totals. A trim unit moves a lone way's fundamental by 0.6% to 1.8% (trim-table bench, tt), so the trim range is about 7%, and one of the ten mismatch samples moved off the default code. The planted fault (the N latch fed from the retime flop) turns function_every_corner from met to missed.

## Running

You need the tools that `.ci/run` checks for: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, xschem, Icarus Verilog (with ngspice's `ivlng` co-simulation library), GNU make, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.

Run the full-scale bench at the typical corner, which prints output power, PAE and total power:

```
make fullscale
```

Run the tests:

```
make test
```

`make all` netlists the leaf cells from xschem into `build/` and compiles the encoder for co-simulation. `make signoff` runs the whole sign-off, as CI does. `make retime-shift` runs the function bench with slot_clk moved 60 ps early and late at every corner (recorded in `doc/retime_shift.md`, not part of CI). `make trim-table` remeasures the trim table on transistors and rewrites `model/trim_table.csv`.

## Sign-off

`signoff` is a tool this project needs. `signoff run signoff/triad.toml` simulates every bench at the corners of the locked limits file `signoff/triad.limits.toml` (an unchanged copy of the specification's rows) and judges each row. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failing items, each of which is listed with its reason in `signoff/pending`, together with the parts of the specification that are not built yet. CI prints that list.

## Simulation cost

The first whole-circuit deck, the full-scale bench at tt, at first cost about 36 CPU-seconds per simulated nanosecond (361 s for its first 10 ns), because ngspice lowers trtol to 1 when XSPICE devices are present and the deck forced a 1 ps step. With xtrtol = 7 and a 10 ps print step it costs 5.4 CPU-seconds per simulated nanosecond (131 s of user time for 24.2 ns, ngspice alone on the full-scale deck of the CI run of commit e54e905), within the budget of 7.

A CI run simulates about 1,360 ns of the whole circuit: full scale 4 x 24.2 ns, stress 4 x 72 ns, function 4 x 43.5 ns and once more at every corner for the planted fault, the sweep 115.5 ns, the two park benches 4 x 20 ns each, the trim bench 25 ns a sample for ten samples plus a second pass where a code moves, and the trim table 51 ns. The CI run of commit e54e905 on this 8-core machine took 1,669 s of wall time (28 minutes) and 8,566 CPU-seconds (143 minutes). The CI run of commit 4406856 took 1,626 s (27 minutes) and 8,540 CPU-seconds. signoff runs one simulation per core, so a 2-core machine needs about 75 minutes.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics (squarer, gate, predriver, output stage), the sources of the leaf cells |
| `spice/` | way, core and macro netlists |
| `rtl/` | encoder and its co-simulation wrapper |
| `benches/` | ngspice decks, the balun and the bench harness; `benches/dev/` holds the block benches of the gate and the output stage, which are run by hand |
| `model/` | measurement code, coding model and trim procedure (Python) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests and, in `tests/faults/`, the planted faults |
| `doc/` | design review, design failures and recorded runs |

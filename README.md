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

All figures below come from schematic (not extracted) simulations in ngspice, made by `signoff sim signoff/triad.toml BENCH --corner tt` or by the CI run's `signoff run signoff/triad.toml`. Nothing is drawn yet, so no figure is from an extracted layout. Rows that are not met are listed, with their reasons, in `signoff/pending`.

RESULTS_TABLE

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

CPU_COST

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics |
| `spice/` | way, core and macro netlists |
| `rtl/` | encoder and its co-simulation wrapper |
| `benches/` | ngspice decks, the balun and the bench harness |
| `model/` | measurement code, coding model and trim procedure (Python) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures and recorded runs |

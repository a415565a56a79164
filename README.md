# Triad

Triad is a three-way series-combined voltage-mode class-D digital power amplifier for a 2.0 GHz transmitter on IHP SG13G2, delivered as a hard macro. A 5-bit level code l from 0 to 18 sets the output. The encoder splits l into three PWM streams by interleaved decomposition (frames of six slots of four carrier cycles, way offsets of two slots), and each way drives its own primary of an off-chip balun whose secondaries are in series into 25 ohm differential. Each way has a 3-bit amplitude trim, set by the production procedure in `model/trim.py`.

```
 rf_p/rf_n ───────────► squarer ──► clk_p/clk_n ──┬───────────┬───────────┐
 slot_clk ──┬─────────────────────────────────────┼───────────┼───────────┤
            ▼                                     ▼           ▼           ▼
 code[4:0] ──────► encoder ──► pwm0..2 ──────► way 0       way 1       way 2   (gate + predriver)
 test_en ────────► (SystemVerilog)                │           │           │
 test_way[1:0] ──►    │                           │           │           │
 frame ◄──────────────┘                           │           │           │
 rst_n ──────────────────── asynchronous park ────┤           │           │
 trim0..2[2:0] ───────────────────────────────────┼───────────┼───────────┤
                                                  ▼           ▼           ▼
                 output_stage: last driver stages, bridge, trim and park segments (vpa)
                                            out0_p/n     out1_p/n     out2_p/n
                                                  └── package, balun (off chip) ──► 25 ohm
```

The leaf cells are xschem schematics in `xschem/` (squarer, gate, predriver, output_stage), the levels above them are SPICE in `spice/` (way, core, and the macro `triad` with the co-simulated encoder and its kit standard-cell buffers), and the encoder is `rtl/encoder.sv`. The output stage is also drawn, by the Magic script `layout/output_stage.tcl`, and every whole-circuit bench runs on its extracted netlist. The squarer, gates, predrivers and decoupling are not drawn yet and run as schematics with estimated wire loads. The encoder is placed and routed on its own by the kit's stock OpenROAD flow (`flow/`), while the whole-circuit benches run its RTL in co-simulation. The Python model of the stage is `model/transfer.py`, and `doc/datasheet.md` is the user guide.

## Results

The figures below are from the CI run of commit 444fbdf (`bash .ci/run` on a clean clone, 2026-12-21), which ends in SIGNOFF PASS for both `signoff/triad.toml` and `signoff/output_stage.toml`. In every whole-circuit row the output stage is its extracted layout (capacitance from Magic, path resistance calculated from the drawn geometry, see below), while the squarer, gates, predrivers, decoupling and the kit's buffers are schematics with estimated wire loads. signoff calls those runs "on the schematic", because not every cell is drawn. The output stage's own rows run on the extracted stage alone. Rows marked model are figures of the Python model (`model/transfer.py`), built at each corner from block runs on the same netlists. The worst corner is given, with the spread over the corners or samples that the row names. What is not met is listed, with its reasons, in `signoff/pending`, and `doc/datasheet.md` gives the figures as a user guide.

| row | limit | result | worst at | range | netlist | status |
|---|---|---|---|---|---|---|
| pout_full_scale (fullscale.pout_dbm) | at least 16 dBm | 16.51 dBm | ss_hot | 16.51 to 18.34 | extracted stage | met |
| pae_full_scale (fullscale.pae_pct) | at least 20% | 25.5% | ss_hot | 25.5 to 27.3 | extracted stage | met |
| pae_stretch (fullscale.pae_pct) | at least 30% | 25.5% | ss_hot | 25.5 to 27.3 | extracted stage | stretch, missed |
| power_total_typical (fullscale.ptotal_mw) | at most 250 mW | 234.0 mW | tt | | extracted stage | met |
| vpeak_l18 (stress.vpeak_l18_v) | at most 1.4 V | 1.319 V | ff_cold | 1.193 to 1.319 | extracted stage | met |
| vpeak_l14 (stress.vpeak_l14_v) | at most 1.4 V | 1.352 V | ff_cold | 1.213 to 1.352 | extracted stage | met |
| vpeak_unpark (stress.vpeak_unpark_v) | at most 1.4 V | 1.294 V | ff_cold | 1.157 to 1.294 | extracted stage | met |
| trim_spread_after (trim.spread_after_pct) | at most 2% | 0.51% | tt, 10 samples | 0.07 to 0.51 | extracted stage | met |
| trim_spread_before (trim.spread_before_pct) | printed | 0.61% | tt, 10 samples | 0.07 to 0.61 | extracted stage | printed |
| level_error_after_trim (trim.level_error_lsb) | at most 0.5 LSB | 0.049 LSB | tt, 10 samples | 0.048 to 0.049 | model | met |
| model_agreement (model.error_db) | at most 0.5 dB | 0.296 dB | ss_hot | 0.106 to 0.296 | model against extracted stage | met |
| two_tone_coding_efficiency (twotone.inband_pct) | at least 80% | 96.8% | tt | | model | stretch, met |
| function_every_corner (function.cycle_errors) | 0 cycles | 0 | every corner | 0 | extracted stage | met |
| level_sweep_typical (sweep.level_error_lsb) | at most 0.5 LSB | 0.158 LSB | tt | | extracted stage | met |
| squarer_startup (startup.time_ns) | at most 100 ns | 12.96 ns | ss_cold | 5.96 to 12.96 | schematic | met |
| squarer_phase_margin (stability.phase_margin_deg) | at least 45 deg | 77.5 deg | ss_cold | 77.5 to 82.6 | schematic | met |
| encoder_bench (encoder.failures) | 0 checks | 0 | | | RTL in Icarus | met |
| encoder_reset (encoder.unknowns) | 0 outputs | 0 | | | RTL in Icarus | met |
| encoder_setup_slack (flow.setup_slack_ns) | at least 0 ns | 0.060 ns | slow Liberty | | routed encoder | met |
| encoder_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.115 ns | fast Liberty | | routed encoder | met |
| encoder_route_violations (flow.violations) | 0 | 0 | | | routed encoder | met |
| park_ramp_out, park_stop_out (project rows) | at most 0.1 V | 0.051 V | ss_hot | 0.002 to 0.051 | extracted stage | met |
| park_ramp_ibridge, park_stop_ibridge (project rows) | at most 100 uA | 18.7 uA | ff_cold | 1.5 to 18.7 | extracted stage | met |
| trim_steps (project row, trimtable.step_errors) | 0 errors | 0 | tt | | extracted stage | met |
| function_typical (project row, function.cycle_errors) | 0 cycles | 0 | tt | | extracted stage | met |
| level_error_two_samples (project row, trim.level_error_lsb) | at most 0.5 LSB | 0.049 LSB | tt, 2 samples | 0.048 to 0.049 | model | met |
| ron_spread (output stage, ron.ron_spread_pct) | at most 1% | 0.263% | tt, 10 samples | 0.054 to 0.263 | extracted stage alone | met |
| ron_max (output stage, ron.ron_max) | about 3 ohm | 3.76 ohm | ss_hot | 1.92 to 3.76 | extracted stage alone | stretch, missed |

At full scale and tt the macro takes 48.9 mW from vdd, 183.9 mW from vpa and 1.26 mW in the encoder (234.0 mW in all) and delivers 18.05 dBm. The encoder runs in co-simulation and draws no supply current there, so its power is added from the routed encoder's power analysis at code 18 (`make flow`). The stress bench also prints, for the record, each way's primary current at its un-park edge (44 to 67% of its peak), the largest excursion past each rail (79 to 139 mV below vss and 124 to 167 mV above vpa, against the 100 mV of the architecture's output network rule, which is not met) and the last driver stage's peak (1.30 to 1.57 V, 1.57 V at ff_cold across the park gate driver's PMOS; doc/failures.md). Two of the ten mismatch samples moved a trim code (way 0 to code 5 in both). Every planted fault is caught: the N latch fed from the retime flop turns function_typical from met to missed, way 1's outputs connected the wrong way round turn level_error_two_samples from met to missed (the model's level error after trim reads 4.07 LSB), the ways taking the remainder slots in plain order turn encoder_bench from met to missed, and one way's trim-segment gate strapped to its neighbour's track fails LVS of the drawn stage.

Outside CI (see Running), the function bench over five mismatch samples at ss_cold misses in one sample by a pulse of 70.16% of the carrier period against 70% (doc/function_mismatch.md, listed in signoff/pending), the crossings of the corner ranges hold every binding row (doc/crossings.md), and slot_clk 60 ps early or late counts no cycle error at any corner (doc/retime_shift.md). Those runs were made before the encoder was restructured for timing (review item R19), which changed neither its outputs nor the whole-circuit figures in CI.

## Output stage layout

![Output stage layout](doc/output_stage_layout.png)

`layout/output_stage.tcl` draws the stage with the kit's device generators and no router: the last driver stages, the bridge, the trim segments and the park segments of the three ways, each split into fingers and interdigitated in columns ordered 0 1 2 2 1 0, with the P side above the centre line and the N side its mirror image below. Finger counts and widths are parameters at the top of the script. The park and trim gate tracks run beside a supply track instead of a switching neighbour. Outputs and supplies run on TopMetal1 and TopMetal2, and every port is labelled on metal in the top cell. The stage is 337.4 um by 458.8 um, 154,800 um² (the figure output_stage.area_um2 of the LVS check in `signoff run signoff/output_stage.toml`).

The whole-circuit benches use a capacitance-only extraction with resistors calculated from the drawn geometry, not parasitics = "rc":

- `signoff extract` extracts the stage for capacitance. Magic writes every finger as a device (4,392 devices), which made the whole-circuit decks about twelve times slower than the schematic, so `layout/merge_fingers.py` merges fingers whose four terminals share nets into one device with their summed width and finger count (342 devices). That is exact for an extraction that has no resistance inside the stage. The merged netlist is `build/layout/output_stage_extracted.spice`, and `signoff/triad.toml` names it as the stage's extracted view.
- `layout/wiring.py` calculates each way's loop resistance from the geometry that the layout script writes beside the GDS (`build/layout/output_stage_wiring.csv`: the length, width and cut count of every piece of each path) and the kit's sheet and cut resistances. The results are the resistors of `spice/core.spice`, with the metals' temperature coefficient: 0.175 ohm on each output, 0.197 ohm on vpa and 0.265 ohm on vss, a loop of 0.813 ohm a way at 27 C and 0.982 ohm at 85 C, with the three ways within 0.20% of each other. The stage gives each way its own bridge supplies (vpa0 to vpa2, vss0 to vss2), so that these resistors sit in each way's own path. `tests/test_wiring.py` checks the calculation, and `make layout` followed by `python3 layout/wiring.py build/layout/output_stage_wiring.csv` prints it.
- The same script compares each layer with the kit's current limits at 100 mA peak per path. The straps and top metals are within them (TopMetal2 78%, Via3 and Via4 59%). The contacts, Via1 and Via2 on the 0.2 um source and drain strips are set by the finger count, and are judged at the mean of a half-wave: Via2 is at 44% of its limit there, but at 139% of it at the peak.

`signoff/output_stage.toml` judges the drawn stage on its own (kind analog): DRC, LVS against `xschem/output_stage.sch`, and the on-resistance bench `benches/output_stage_ron.spice` (each way active in turn at trim code 4 into 10 ohm) at tt, ss_hot and ff_cold. Its row ron_spread (the ways' summed on-resistance over 10 mismatch samples, at most 1%) holds; ron_max (3 ohm per device, a stretch row against the first-cut budget) is missed at ss_hot. Its planted fault, `tests/faults/trim_gate_on_neighbour_track.patch`, straps one way's trim-segment gate to its neighbour's track and is caught by LVS.

## Area

The output stage takes 154,800 um². The rest of the macro is not drawn yet. An estimate from the schematics' gate areas, with the layout factor that the output stage shows for its power devices and about 30 for small logic, gives about 0.82 mm² for the whole macro:

| part | basis | estimate |
|---|---|---|
| output stage | drawn (LVS check) | 0.155 mm² |
| vdd decoupling, 2.2 nF | 169,400 um² of MOS gate (spice/core.spice), plus 25% for contacts and spacing | 0.212 mm² |
| vpa decoupling, 4.4 nF | 338,800 um² of MOS gate, plus 25% | 0.424 mm² |
| three gates and predrivers | 514 um² of gate area, times about 30 | 0.015 mm² |
| squarer | two 16 um by 16 um MIM capacitors and its inverters | 0.002 mm² |
| encoder | routed by the stock OpenROAD flow (`make flow`): 156 kit cells with 24 flip-flops on a die of 103.25 um by 103.25 um | 0.011 mm² |
| total | | about 0.82 mm² |

The decoupling takes about 78% of the estimate.

## Running

You need the tools that `.ci/run` checks for: ngspice 45 with the d_cosim code model and the IHP SG13G2 models under `$PDK_ROOT`, xschem, Magic with the IHP SG13G2 technology, netgen, KLayout, Icarus Verilog 13 (with ngspice's `ivlng` co-simulation library), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages of `requirements.txt` (NumPy, pytest, spicelib, whose RawRead reads the ngspice raw files, and matplotlib for the plots), and `signoff`, the project's sign-off command. `.ci/run` installs from apt and pip what those serve, and stops with a message naming what no package serves.

Run the tests, as CI does:

```
make test
```

`make all` netlists the leaf cells from xschem into `build/`, compiles the encoder for co-simulation, draws the output stage (`make layout`) and extracts it (`make extracted`), and places and routes the encoder with the kit's stock OpenROAD flow (`make flow`, which also runs both encoder testbenches on the routed netlist and takes its power at code 18). `make fullscale` runs the full-scale bench at the typical corner, `make model` the model bench and `make twotone` the two-tone bench, and `make signoff` runs the whole-circuit sign-off as CI does. `make trim-table` remeasures the trim table on transistors and rewrites `model/trim_table.csv`, `make table` rewrites the encoder's slot table `tests/cases/encoder_slots.csv` from `model/coding.py`, and `make plots` redraws the datasheet's plots from the output of `make signoff` (`build/signoff/triad`).

These runs take too long for CI and are recorded in `doc/`:

| command | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench once at seven crossings of the corner ranges | doc/crossings.md |
| `make function-mismatch` | the function bench over five mismatch samples at ss_cold and ff_cold | doc/function_mismatch.md |
| `make retime-shift` | the function bench with slot_clk 60 ps early and late at every corner | doc/retime_shift.md |

## Sign-off

`signoff` is a tool this project needs, and only a run that ends in SIGNOFF PASS is signed off. CI runs both configurations in `signoff/`:

- `signoff run signoff/triad.toml` simulates every whole-circuit bench at the corners of the locked limits file `signoff/triad.limits.toml` (an unchanged copy of the specification's rows), with the extracted output stage, and judges each row. A run that ends in SIGNOFF OPEN has failing items, each of which is listed with its reason in `signoff/pending`, together with the parts of the specification that are not built yet. CI prints that list.
- `signoff run signoff/output_stage.toml` judges the drawn output stage on its own: DRC, LVS, its extraction and its on-resistance bench.

## Simulation cost

The whole-circuit decks cost 8 to 9 CPU-seconds per simulated nanosecond with the extracted stage. The full-scale deck at tt took 218 s for its 24.2 ns in the CI run of commit 0d86f04, alongside seven other simulations (9.0 CPU-seconds per ns), and 195 s with KLU but without the node shunt, with up to four other simulations running (8.1; build/work/speed/full_klu, 2026-12-21). The extracted stage costs no more than its schematic: the first 6 ns of that deck took 49 s extracted and 48 s with the schematic stage in its place. The finger merge matters here: Magic's one device per finger made the same deck about twelve times slower.

A CI run simulates about 2,140 ns of the whole circuit: full scale 4 x 24.2 ns, stress 4 x 87.3 ns, function 4 x 43.5 ns, the code sweep 154.5 ns in three transients side by side (43.5, 55.5 and 55.5 ns, the last two with a lead-in frame), the two park benches 4 x 20 ns each, the trim bench 46.8 ns a pass for ten samples plus a 21.1 ns second pass of the moved way in the two samples that moved a code, the trim table in two transients side by side (42.2 and 40.2 ns), and the model bench 46.8 ns of way-alone readings beside 66.5 ns of levels at each of the four corners; the planted faults add the function bench at tt and the trim bench on two samples. signoff runs one simulation per core and starts them in the order of the rows, so a single long run late in that order sets the end of the whole-circuit run; that is why the sweep and the trim table are split into transients that run side by side, and the model bench runs its two transients at once. The CI run of commit 444fbdf on this 8-core machine took 2,299 s of wall time (38 minutes) and 14,972 CPU-seconds (250 minutes): the whole-circuit specification rows took 1,785 s and its planted faults 390 s, with the output stage's sign-off running beside them. The CI run of commit f281363 before those splits took 2,913 s, over the 40 minutes allowed, with the single 115.5 ns sweep starting 23 minutes in. The CI run of commit 1a54e5c, after a tidy-up that leaves every deck unchanged, printed the same figures and took 2,387 s and 15,520 CPU-seconds, 13 s inside the 40 minutes, so the margin to that bound is small and varies from run to run. Neither run is within the 30 minutes aimed at.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics (squarer, gate, predriver, output stage), the sources of the leaf cells |
| `spice/` | way, core and macro netlists, and the loop resistors of the drawn stage |
| `rtl/` | encoder and its co-simulation wrapper |
| `flow/` | the encoder's place and route: `run.sh` runs the kit's stock OpenROAD flow with `config.mk` and `encoder.sdc`, checks the routed netlist against the slot table, and takes its power |
| `layout/` | the Magic script of the output stage (`output_stage.tcl`), the loop-resistance calculation (`wiring.py`), the finger merge of the extraction (`merge_fingers.py`) and the script that draws `doc/output_stage_layout.png` (`picture.py`) |
| `model/` | the Python model of the stage (`transfer.py`), the level code (`coding.py`), the production trim procedure (`trim.py`) and its trim table |
| `benches/` | ngspice decks, the encoder's testbenches, the balun and its design check (`balun_design.py`), the bench harness, the configurations of the crossings, and the bench measurement code (`measure.py`, `post.py`, `raw.py`, the command benches `trim.py`, `model.py`, `twotone.py`, `encoder.py`, `flow.py`, and `plots.py`) with its tests in `benches/tests/`; `benches/dev/` holds the block benches of the gate and the output stage, which are run by hand |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | tests of the model, the layout scripts and the co-simulation, the test inputs in `tests/cases/` (the encoder's slot table among them), and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, recorded runs outside CI, and the plots |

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

The figures below are from the CI run of commit 9997940 (`bash .ci/run` on a clean clone, 2026-12-24), which ends in SIGNOFF PASS for both `signoff/triad.toml` and `signoff/output_stage.toml`. In every whole-circuit row the output stage is its extracted layout (capacitance from Magic, path resistance calculated from the drawn geometry, see below), while the squarer, gates, predrivers, decoupling and the kit's buffers are schematics with estimated wire loads. signoff calls those runs "on the schematic", because not every cell is drawn. The output stage's own rows run on the extracted stage alone. Rows marked model are figures of the Python model (`model/transfer.py`), built at each corner from block runs on the same netlists. The worst corner is given, with the spread over the corners or samples that the row names. The rows ending in slow_vpa_high run at ss_hot and ss_cold with vpa at 1.2 V instead of 1.1 V. What is not met is listed, with its reasons, in `signoff/pending`, and `doc/datasheet.md` gives the figures as a user guide.

| row | limit | result | worst at | range | netlist | status |
|---|---|---|---|---|---|---|
| pout_full_scale (fullscale.pout_dbm) | at least 16 dBm | 16.55 dBm | ss_hot | 16.55 to 18.25 | extracted stage | met |
| pae_full_scale (fullscale.pae_pct) | at least 20% | 25.20% | ss_hot | 25.20 to 26.64 | extracted stage | met |
| pae_stretch (fullscale.pae_pct) | at least 30% | 25.20% | ss_hot | 25.20 to 26.64 | extracted stage | stretch, missed |
| power_total_typical (fullscale.ptotal_mw) | at most 250 mW | 235.2 mW | tt |  | extracted stage | met |
| vpeak_l18 (stress.vpeak_l18_v) | at most 1.4 V | 1.263 V | tt | 1.145 to 1.263 | extracted stage | met |
| vpeak_l14 (stress.vpeak_l14_v) | at most 1.4 V | 1.308 V | tt | 1.198 to 1.308 | extracted stage | met |
| vpeak_unpark (stress.vpeak_unpark_v, each way's first cycle after its own park) | at most 1.4 V | 1.333 V | tt | 1.276 to 1.333 | extracted stage | met |
| vpeak_l18_slow_vpa_high (project row, stress.vpeak_l18_v) | at most 1.4 V | 1.256 V | ss, 85 C, vpa 1.2 V | 1.245 to 1.256 | extracted stage | met |
| vpeak_l14_slow_vpa_high (project row, stress.vpeak_l14_v) | at most 1.4 V | 1.313 V | ss, 85 C, vpa 1.2 V | 1.297 to 1.313 | extracted stage | met |
| vpeak_unpark_slow_vpa_high (project row, stress.vpeak_unpark_v) | at most 1.4 V | 1.380 V | ss, -40 C, vpa 1.2 V | 1.351 to 1.380 | extracted stage | met |
| trim_spread_after (trim.spread_after_pct) | at most 2% | 0.29% | tt, sample 6 | 0.11 to 0.29 | extracted stage | met |
| trim_spread_before (trim.spread_before_pct) | printed | 0.39% | tt, sample 5 | 0.11 to 0.39 | extracted stage | printed |
| level_error_after_trim (trim.level_error_lsb) | at most 0.5 LSB | 0.0045 LSB | tt, sample 1 | 0.0040 to 0.0045 | model | met |
| model_agreement (model.error_db) | at most 0.5 dB | 0.164 dB | ss_cold | 0.041 to 0.164 | model against extracted stage | met |
| two_tone_coding_efficiency (twotone.inband_pct) | at least 80% | 96.8% | tt |  | model | stretch, met |
| function_every_corner (function.cycle_errors) | 0 cycles | 0 | every corner | 0 | extracted stage | met |
| level_sweep_typical (sweep.level_error_lsb) | at most 0.5 LSB | 0.0349 LSB | tt |  | extracted stage | met |
| squarer_startup (startup.time_ns) | at most 100 ns | 9.96 ns | ss_cold | 1.98 to 9.96 | schematic | met |
| squarer_phase_margin (stability.phase_margin_deg) | at least 45 deg | 79.1 deg | ss_cold | 79.1 to 86.3 | schematic | met |
| encoder_bench (encoder.failures) | 0 | 0 | | | RTL in Icarus | met |
| encoder_reset (encoder.unknowns) | 0 | 0 | | | RTL in Icarus | met |
| encoder_setup_slack (flow.setup_slack_ns) | at least 0 ns | 0.037 ns | slow Liberty | | routed encoder | met |
| encoder_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.069 ns | fast Liberty | | routed encoder | met |
| encoder_route_violations (flow.violations) | 0 | 0 | | | routed encoder | met |
| retime_setup (project row, function.retime_setup_ns) | at least 0.3 ns | 0.544 ns | ss_hot | 0.544 to 0.812 | extracted stage | met |
| retime_hold (project row, function.retime_hold_ns) | at least 0.3 ns | 1.117 ns | ff_cold | 1.117 to 1.274 | extracted stage | met |
| pulse_steady_widest (project row, function.steady_widest_pct) | at most 55% | 52.43% | ss_cold | 50.78 to 52.43 | extracted stage | met |
| pulse_steady_narrowest (project row, function.steady_narrowest_pct) | at least 45% | 47.52% | ss_cold | 47.52 to 50.21 | extracted stage | met |
| pulse_first_widest (project row, function.first_widest_pct) | at most 65% | 51.94% | ff_cold | 49.33 to 51.94 | extracted stage | met |
| pulse_first_narrowest (project row, function.first_narrowest_pct) | at least 35% | 45.62% | ss_hot | 45.62 to 50.42 | extracted stage | met |
| stress_pulse_steady_widest (project row, stress.steady_widest_pct) | at most 55% | 52.47% | ss_cold | 50.95 to 52.47 | extracted stage | met |
| stress_pulse_steady_narrowest (project row, stress.steady_narrowest_pct) | at least 45% | 46.55% | ss_cold | 46.55 to 50.18 | extracted stage | met |
| stress_pulse_first_widest (project row, stress.first_widest_pct) | at most 65% | 52.13% | ff_cold | 49.50 to 52.13 | extracted stage | met |
| stress_pulse_first_narrowest (project row, stress.first_narrowest_pct) | at least 35% | 44.31% | ss_cold | 44.31 to 50.23 | extracted stage | met |
| park_ramp_out (project row, park_ramp.out_v) | at most 0.1 V | 0.0051 V | ff_cold | 0.0019 to 0.0051 | extracted stage | met |
| park_ramp_ibridge (project row, park_ramp.ibridge_ua) | at most 100 uA | 11.6 uA | ff_cold | 7.4 to 11.6 | extracted stage | met |
| park_stop_out (project row, park_stop.out_v) | at most 0.1 V | 0.0417 V | ss_hot | 0.0158 to 0.0417 | extracted stage | met |
| park_stop_ibridge (project row, park_stop.ibridge_ua) | at most 100 uA | 18.1 uA | ff_cold | 2.8 to 18.1 | extracted stage | met |
| trim_steps (project row, trimtable.step_errors) | 0 errors | 0 | tt | | extracted stage | met |
| function_typical (project row, function.cycle_errors) | 0 cycles | 0 | tt | | extracted stage | met |
| level_error_two_samples (project row, trim.level_error_lsb) | at most 0.5 LSB | 0.0045 LSB | tt, sample 1 | 0.0045 to 0.0045 | model | met |
| model_phase (project row, model.phase_error_deg) | at most 5 deg | 3.72 deg | ss_cold | 0.86 to 3.72 | model against extracted stage | met |
| ron_spread (output stage, ron.ron_spread_pct) | at most 1% | 0.255% | tt, sample 10 | 0.031 to 0.255 | extracted stage alone | met |
| ron_max (output stage, ron.ron_max) | about 3 ohm | 3.76 ohm | ss_hot | 1.92 to 3.76 | extracted stage alone | stretch, missed |

At full scale and tt the macro takes 50.1 mW from vdd, 183.7 mW from vpa and 1.33 mW in the encoder (235.2 mW in all) and delivers 17.96 dBm. The encoder runs in co-simulation and draws no supply current there, so its power is added from the routed encoder's power analysis at code 18 (`make flow`). Three of the ten mismatch samples moved a trim code (way 0 to code 5 in each), and the other seven kept code 4 on every way. Every planted fault is caught: the N latch fed from the retime flop turns function_typical from met to missed (2 cycle errors), way 1's outputs connected the wrong way round turn level_error_two_samples from met to missed (the model's level error after trim reads 4.0 LSB), the ways taking the remainder slots in plain order turn encoder_bench from met to missed (72 failed checks), and one way's trim-segment gate strapped to its neighbour's track fails LVS of the drawn stage.

The stress bench also judges every device of the macro and prints, for each group, the count of devices over 1.4 V and the worst one. At tt, ss_hot and ss_cold, and with slow transistors and vpa at 1.2 V, no device passes 1.4 V (worst 1.384 V, an output device's drain to bulk at ss_cold with vpa at 1.2 V). At ff_cold 85 of the 411 gate devices reach up to 1.486 V and 12 predriver devices 1.405 V, so the project row vpeak_devices is not in the sign-off yet (signoff/pending, doc/failures.md). It prints as well each way's primary current at its un-park edge (61 to 78% of its peak, 73 to 80% with slow transistors and vpa at 1.2 V) and the largest excursion past each rail (139 to 221 mV below vss and 123 to 165 mV above vpa at the four corners, against the 100 mV of the architecture's output network rule, which is not met).

Outside CI (see Running), the function bench over five mismatch samples at ss_cold and ff_cold counts 0 cycle errors, but one sample at ss_cold has steady pulses of 44.42 to 55.47% of the period against the architecture's 45 to 55% (doc/function_mismatch.md, listed in signoff/pending), the seven crossings of doc/crossings.md hold every binding row of the benches run there (start-up, stability, function, full scale and the stage's on-resistance, not the stress bench), and slot_clk 60 ps early or late counts no cycle error at any corner (doc/retime_shift.md). Those crossings and the slot_clk shift were run before the last two revisions of the gates and before the output stage's gate risers were spaced to 0.24 um, and were not rerun. With slow transistors and vpa at 1.2 V, which none of them holds, the stress bench runs in CI: the output devices hold 1.4 V there, but its steady pulses miss the architecture's 45 to 55% (listed in signoff/pending).

## Output stage layout

![Output stage layout](doc/output_stage_layout.png)

`layout/output_stage.tcl` draws the stage with the kit's device generators and no router: the last driver stages, the bridge, the trim segments and the park segments of the three ways, each split into fingers and interdigitated in columns ordered 0 1 2 2 1 0, with the P side above the centre line and the N side its mirror image below. Finger counts and widths are parameters at the top of the script. The park and trim gate tracks run beside a supply track instead of a switching neighbour. The Metal4 risers that bring the gate nets up the lanes are 0.4 um wide, over the 0.39 um of the kit's rule M4.e, and stand 0.24 um apart as that rule asks of lines that run side by side. The kit's KLayout deck, which the drc check of `signoff run signoff/output_stage.toml` runs, did not report M4.e on such risers 0.22 um apart, so that check does not guard this rule: the script keeps it through its riser pitch (riser width plus 0.24 um), and it was measured with a KLayout space check of the drawn Metal4, outside CI. Outputs and supplies run on TopMetal1 and TopMetal2, and every port is labelled on metal in the top cell. The stage is 337.4 um by 458.8 um, 154,800 um² (the figure output_stage.area_um2 of the LVS check in `signoff run signoff/output_stage.toml`).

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

The CI run of commit 9997940 took 1,789 s of wall time (30 minutes) and 11,786 CPU-seconds on this 8-core machine: about 85 s to build and test, then the whole-circuit sign-off (1,470 s for its rows and 234 s for its planted faults) with the output stage's sign-off running beside it. That is over the architecture's 11,000 CPU-seconds though 11 s within its 30 minutes, and over the 9,000 CPU-seconds and 25 minutes that the repairs were to end within (listed in signoff/pending). The CI run of commit 6c20b57, with the same circuit and the trim table before it was remeasured, took 1,700 s and 11,411 CPU-seconds the same morning, and the CI run of commit 9d7fada took 1,438 s and 9,398 CPU-seconds on 2026-12-22. The CI run of commit 16633bc, which changed only documents after 9997940, took 1,840 s and 12,312 CPU-seconds, over the 30 minutes as well, with the same figures.

The whole circuit costs about 3.6 to 6.4 CPU-seconds per simulated nanosecond: the model bench's ngspice runs report 482 CPU-seconds at ss_hot, 508 at ss_cold, 623 at tt and 854 at ff_cold for 133.3 ns each, against 398 to 687 in the CI run of commit 9d7fada. A CI run simulates about 2,450 ns of the whole circuit. The wall times below run from the first to the last file that each run wrote in its folder:

| bench | runs | simulated ns | wall time of its runs (s) |
|---|---|---|---|
| fullscale | 4 corners of 24.2 ns | 97 | 173 to 236 each, 802 in all |
| stress | 4 corners and 2 crossings of 93.3 ns | 560 | 373 to 553 each, 2,559 in all |
| function | 4 corners of 43.5 ns | 174 | 202 to 319 each, 1,005 in all |
| sweep | tt, three transients side by side (76.5, 76.5 and 66.5 ns) | 220 | 484 |
| trimtable | tt, two transients side by side (42.2 and 40.2 ns) | 82 | 272 |
| park_ramp, park_stop | 4 corners of 20 ns each | 160 | 46 to 132 each, 673 in all |
| trim | 10 samples of 42.8 ns, and a 21.1 ns second pass in the 3 samples that moved a code | 491 | 187 to 390 each, 2,485 in all |
| model | 4 corners, 42.8 ns of way-alone readings beside 90.5 ns of levels | 533 | 434 to 765 each, 2,229 in all |
| startup, stability | squarer alone, 4 corners each | | 53 to 67 and 1 each |
| planted faults | function at tt, trim on two samples | 129 | 234 for the three faults |

signoff starts one run per core in the order of the rows, and a run whose bench starts two or three transients side by side (model, sweep, trimtable) takes that many cores, so the wall times above include waiting for a core. The last run to end is the stress run with slow transistors at -40 C and vpa at 1.2 V, about 1,442 s in.

The cost per nanosecond follows the machine more than the circuit. With ngspice's rusage on the full-scale deck at tt, the deck of commit e54e905, run unchanged on 2026-12-21, took 234 CPU-seconds for the same 17,629 Newton iterations that took 131 s when its figures were recorded (doc/failures.md, CI over the CPU budget of the repairs). On 2026-12-24 the full-scale bench at tt took 147 CPU-seconds on the circuit of commit 4a04bd1 and 147 CPU-seconds on that of commit 9997940, run one after the other (`signoff sim signoff/triad.toml fullscale --corner tt`), so the riser pitch did not change the cost. Of the architecture's levers, a step limit gave no gain, trapezoidal integration saved 22% of the CPU time but moved the code sweep by 0.011 LSB and the stress figures by up to 8 mV, over the tolerances, and more damping of the supply network shortened the settling by only about 1 ns, so none was kept. Block benches for figures that need only a block were not built.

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

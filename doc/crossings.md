# Crossings of the corner ranges

The four sign-off corners (tt, ss_hot, ss_cold and ff_cold in `signoff/triad.limits.toml`) pair each end of the transistor process with one end of supply, temperature and passives. The specification's ranges (vdd 1.08 to 1.32 V, vpa 1.1 to 1.2 V, -40 to 85 C) also allow the crossings below, which none of those corners contains. Before the corners are taken as closed, the shortest bench of each block is run once at every crossing, outside CI.

| crossing | transistors | vdd | vpa | temperature | res, cap, hbt | crosses |
|---|---|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 1.1 V | -40 C | typical | slow transistors at low supply and cold, without the slow passives |
| ff_hot_low | ff | 1.08 V | 1.1 V | 85 C | typical | fast transistors at low supply and hot |
| tt_bcs | tt | 1.2 V | 1.2 V | 27 C | bcs | typical transistors, best-case passives |
| tt_wcs | tt | 1.2 V | 1.2 V | 27 C | wcs | typical transistors, worst-case passives |
| ss_cold_bcs | ss | 1.08 V | 1.1 V | -40 C | bcs | slow transistors, best-case passives, cold end |
| ss_hot_bcs | ss | 1.08 V | 1.1 V | 85 C | bcs | slow transistors, best-case passives, hot end |
| ff_cold_wcs | ff | 1.32 V | 1.2 V | -40 C | wcs | fast transistors, worst-case passives |

Slow transistors with best-case passives are run at both ends of temperature, because the ends that are hardest differ between blocks. In the sign-off runs ss_cold is the worst corner of the squarer's start-up and phase margin and of the retime timing in the gates, while ss_hot gives the lowest full-scale output power. Fast transistors with worst-case passives are run at the fast end of supply and temperature (vdd 1.32 V, vpa 1.2 V, -40 C), where the edges are fastest and the output devices see the highest supply. Every block is run at all seven crossings.

## Running the crossings

The crossings are defined in `benches/crossing_corners.toml`. That file is a fragment and cannot be validated alone. It is included by two configurations, which `signoff validate` accepts:

| configuration | includes | benches run at the crossings |
|---|---|---|
| `benches/crossings.toml` | `signoff/triad.toml` | startup, stability, function, fullscale |
| `benches/crossings_output_stage.toml` | `signoff/output_stage.toml` | ron |

Both configurations sit outside `signoff/`, so CI does not run them. `benches/crossings.toml` also holds the row `function_mismatch`, which the target `function-mismatch` uses.

To run every block at every crossing, use:

```
make crossings
```

Each block gets its own run folder under `build/crossings/` (squarer, function, fullscale, output_stage), with the figures in `spec/values.csv` and a deck and log for each run. A block that fails does not stop the others, but the target then exits non-zero. You can pick blocks with `CROSSING_BLOCKS` and the number of simultaneous simulations with `CROSSING_CORES` (3 by default, one thread each):

```
make crossings CROSSING_BLOCKS=squarer
```

The output stage block (`ron`, the drawn stage) makes the layout first and is simulated on the extracted stage. The whole-circuit benches use the netlists that `signoff/triad.toml` names: the extracted output stage, and the schematics of the squarer, gates and predrivers.

To run the function bench over mismatch, use `make function-mismatch`. It runs five samples (seeds 1 to 5) at ss_cold and at ff_cold, together with one run at each corner without mismatch, into `build/crossings/function_mismatch`. Its results are in doc/function_mismatch.md.

## Squarer

The squarer was simulated alone with the startup and stability benches. The figures come from `make crossings CROSSING_BLOCKS=squarer` on the working tree on 2026-12-21 (ngspice 45, schematic netlist), run folder `build/crossings/squarer`. The working tree's squarer schematic and its two benches were unchanged from commit 474fdf5.

| crossing | start-up (ns) | duty (%) | clk_p against clk_n (ps) | slowest edge (ps) | power (mW) | phase margin (deg) | unity gain (MHz) | peak loop gain (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | 8.96 | 50.0 | -0.6 | 30.4 | 1.38 | 76.3 | 92.0 | 26.2 |
| ff_hot_low | 6.46 | 50.4 | -2.4 | 22.6 | 1.64 | 82.8 | 154.5 | 23.7 |
| tt_bcs | 4.97 | 50.2 | -1.5 | 21.7 | 1.90 | 81.1 | 196.5 | 24.8 |
| tt_wcs | 9.97 | 50.4 | -1.6 | 21.4 | 1.89 | 82.5 | 113.8 | 24.8 |
| ss_cold_bcs | 5.47 | 50.0 | -0.6 | 30.9 | 1.37 | 75.3 | 115.8 | 26.2 |
| ss_hot_bcs | 3.97 | 49.8 | 0.7 | 31.0 | 1.42 | 78.9 | 171.3 | 24.4 |
| ff_cold_wcs | 12.96 | 50.6 | -3.2 | 16.4 | 2.56 | 83.6 | 113.8 | 25.2 |

Both rows hold at every crossing. The longest start-up is 12.96 ns at ff_cold_wcs against the 100 ns bound of squarer_startup, and the smallest phase margin is 75.3 deg at ss_cold_bcs against the 45 deg bound of squarer_phase_margin. Duty stays within the 49.8 to 50.6% of the sign-off corners, and skew and edges go at most 0.5 ps beyond their spread there (skew -3.3 to 0.6 ps, slowest edge 16.5 to 30.5 ps).

For comparison, the same benches were run at the four sign-off corners on the same working tree (`signoff sim signoff/triad.toml startup stability --corner tt,ss_hot,ss_cold,ff_cold`, run folder `build/work/crossings/reference`, schematic). They agree with the ranges of the CI run of commit 4406856 (start-up 6.0 to 13.0 ns, phase margin 77.5 to 82.6 deg).

| corner | start-up (ns) | phase margin (deg) | unity gain (MHz) |
|---|---|---|---|
| tt | 6.97 | 82.1 | 145.5 |
| ss_hot | 8.97 | 81.2 | 104.5 |
| ss_cold | 12.96 | 77.5 | 75.1 |
| ff_cold | 5.96 | 82.6 | 199.1 |

The start-up time follows the passives far more than the transistors. Fast and slow transistors with wcs passives at -40 C (ff_cold_wcs and ss_cold) both take 12.96 ns. With the transistors, supplies and temperature held, wcs passives lengthen the start-up and bcs passives shorten it: 4.97, 6.97 and 9.97 ns at tt_bcs, tt and tt_wcs, and 5.47, 8.96 and 12.96 ns at ss_cold_bcs, ss_cold_typ and ss_cold. This points at the time constant of the self-bias resistor and the coupling capacitor. Note that the bench grades whole carrier cycles, so start-up times move in steps of 0.5 ns.

The phase margin falls where best-case passives raise the loop's unity-gain frequency on slow transistors. It is 75.3 deg at ss_cold_bcs against 77.5 deg at ss_cold, and the peak loop gain is the same at both, since the passives do not set it.

## Gate and predriver

The function bench (codes 1, 14 and 17, whole circuit with the extracted output stage, 43.5 ns) was run at every crossing by `make crossings CROSSING_BLOCKS="function fullscale" CROSSING_CORES=4` on 2026-12-21, with the tree of commit b5cc590, run folder `build/crossings/function`. That tree solved the whole-circuit benches with KLU but without the 1 pS node shunt that CI now adds (doc/failures.md). The pulse margins (widest and narrowest pulse in percent of the carrier period, lowest peak in percent of vpa) were not printed by the bench in that run; they were added to the function measurement afterwards and read by running it again on the same simulation output, with no new simulation. A whole half-cycle lasts 30% to 70% of the period and reaches 90% of vpa.

| crossing | cycle errors | widest pulse (%) | narrowest pulse (%) | lowest peak (% of vpa) |
|---|---|---|---|---|
| ss_cold_typ | 0 | 65.73 | 38.32 | 93.74 |
| ff_hot_low | 0 | 53.78 | 49.85 | 93.10 |
| tt_bcs | 0 | 54.92 | 51.58 | 94.27 |
| tt_wcs | 0 | 55.03 | 51.25 | 94.19 |
| ss_cold_bcs | 0 | 65.23 | 38.38 | 93.81 |
| ss_hot_bcs | 0 | 60.86 | 39.76 | 91.80 |
| ff_cold_wcs | 0 | 54.53 | 52.43 | 96.31 |

The row function_every_corner holds at every crossing. The margins follow the transistors: with slow transistors at -40 C the widest pulse is 65 to 66% of the period, against 70% for a whole half-cycle, and the same bench over mismatch at ss_cold misses by one pulse of 70.16% (doc/function_mismatch.md). The lowest peak, 91.8% of vpa at ss_hot_bcs, is the first half-cycle after an un-park.

## Output stage

The full-scale bench (whole circuit with the extracted output stage, 24.2 ns) was run in the same `make crossings` run, run folder `build/crossings/fullscale`. The drawn stage's on-resistance bench (`ron` in `signoff/output_stage.toml`, extracted stage, each way active in turn at trim code 4 into 10 ohm, no mismatch) was run by `signoff sim benches/crossings_output_stage.toml ron` at the seven crossings with `--samples 0 -j 3`, the command that `make crossings CROSSING_BLOCKS=output_stage` runs, run folder `build/crossings/output_stage`, with the same tree.

| crossing | output power (dBm) | PAE (%) | total power (mW) | worst on-resistance (ohm) | way-to-way spread (%) |
|---|---|---|---|---|---|
| ss_cold_typ | 16.866 | 27.25 | 178.28 | 3.151 | 0.000 |
| ff_hot_low | 17.182 | 26.38 | 198.05 | 2.787 | 0.000 |
| tt_bcs | 18.052 | 27.42 | 232.80 | 2.282 | 0.000 |
| tt_wcs | 18.053 | 27.43 | 232.72 | 2.282 | 0.000 |
| ss_cold_bcs | 16.862 | 27.23 | 178.24 | 3.151 | 0.000 |
| ss_hot_bcs | 16.510 | 25.61 | 174.71 | 3.764 | 0.000 |
| ff_cold_wcs | 18.338 | 26.78 | 254.58 | 1.918 | 0.000 |

Full scale and PAE hold at every crossing: the lowest output power is 16.51 dBm at ss_hot_bcs, the same as at the sign-off corner ss_hot, so the passives do not move it, and the lowest PAE is 25.61% there. The total power of 254.58 mW at ff_cold_wcs is above 250 mW, but the specification bounds total power at the typical corner only (row power_total_typical, tt), where it is 232.8 mW at both passive ends. The output power moves by 0.001 dB between tt_bcs and tt_wcs: the stage's loop resistors carry the metals' temperature coefficient but no passive corner, and the balun is the bench's.

The on-resistance does not depend on the passive corner, because the extraction holds capacitance only and the bench is at DC: ss_cold_typ and ss_cold_bcs, tt_bcs and tt_wcs, and ss_hot_bcs and the sign-off corner ss_hot read the same. The stretch row ron_max (3 ohm) is missed wherever the transistors are slow: 3.151 ohm at -40 C and 3.764 ohm at 85 C. Without mismatch the three ways read the same to 1e-10 %, because they are drawn alike. The spread over mismatch is the row ron_spread of `signoff/output_stage.toml`, judged in CI at tt, ss_hot and ff_cold.

At the seven crossings above, the benches that were run (start-up, stability, function, full scale and the stage's on-resistance, on the tree of 2026-12-21, before the last two revisions of the gates and before the output stage's gate risers were spaced to 0.24 um) met every binding row they judge. The stress bench was not run at them, and no crossing above holds slow transistors with vpa at 1.2 V.

## Output devices with slow transistors and vpa at 1.2 V

The sign-off corners pair slow transistors with vpa at 1.1 V only. The stress bench therefore also runs in CI with slow transistors, vdd at 1.08 V, worst-case passives and vpa at 1.2 V, at 85 C and at -40 C (rows vpeak_l18_slow_vpa_high, vpeak_l14_slow_vpa_high and vpeak_unpark_slow_vpa_high in `signoff/triad.toml`, at ss_hot and ss_cold with vpa at 1.2 V). The figures come from the CI run of commit 9997940 (transistors, extracted stage). The un-park stretch is each way's first carrier cycle after its own park.

| crossing | l = 18 | l = 14 | each way's first cycle after its own park | output devices over 1.4 V | below vss | un-park current, share of peak | devices of the macro over 1.4 V | narrowest steady pulse |
|---|---|---|---|---|---|---|---|---|
| ss, 85 C, vpa 1.2 V | 1.256 V | 1.313 V | 1.351 V | 0 of 54 | 169 mV | 0.73 to 0.80 | 0 | 0% (one half-cycle peaks at 1.071 V) |
| ss, -40 C, vpa 1.2 V | 1.245 V | 1.297 V | 1.380 V | 0 of 54 | 194 mV | 0.73 to 0.78 | 0 | 43.54% |

The circuit of commit ffe54b9, before the repair, read 1.411 and 1.450 V on the first cycle after a way's own park at the same crossings, with 8 and 12 output devices over 1.4 V (stress bench, `signoff sim`, 2026-12-22; doc/failures.md). The 1.4 V rows now hold at both. The stress bench's pulses do not: its steady pulses fall under the architecture's 45%, and at 85 C way 0's second P half-cycle after an un-park inside l = 14 peaks under the 90% of vpa that counts it whole, on this circuit and on that of commit ffe54b9 (listed in signoff/pending). The function bench was not run at these crossings.

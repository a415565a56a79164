# Function bench over mismatch

The function bench (codes 1, 14 and 17, one frame each, whole circuit with the extracted output stage, 43.5 ns) counts carrier half-cycles per way and frame against the code's slot counts, and counts as an error every pulse that is not a whole half-cycle. A whole half-cycle reaches 90% of vpa and lasts 30% to 70% of the carrier period, measured at half of vpa. CI runs it at every corner without mismatch (row function_every_corner). Review item R18 asks whether mismatch in the delay chain, the retime flop and the latches eats the timing margin, so the bench was run with five mismatch samples at ss_cold and ff_cold, the slow and the fast extreme, outside CI.

## The run

`make function-mismatch CROSSING_CORES=4` on 2026-12-21, with the tree of commit b5cc590 (ngspice 45 with KLU, without the 1 pS node shunt that CI now adds, doc/failures.md; extracted output stage, schematic squarer, gates and predrivers). The target runs `signoff sim benches/crossings.toml function --corner ss_cold,ff_cold --samples 5` into `build/crossings/function_mismatch`. It runs the five samples (seeds 1 to 5) and one run without mismatch at each corner. The bench's row in `benches/crossings.toml`, function_mismatch, allows 0 cycle errors in every sample.

The pulse margins (the widest and the narrowest pulse in percent of the carrier period, and the lowest pulse peak in percent of vpa) were not printed by the bench in that run. They were added to the function measurement afterwards (`widest_pulse_pct`, `narrowest_pulse_pct` and `lowest_peak_pct` in `benches/post.py`), and the figures below were read by running that measurement again on the same simulation output, with no new simulation.

| run | cycle errors | widest pulse (% of period) | narrowest pulse (% of period) | lowest peak (% of vpa) |
|---|---|---|---|---|
| ss_cold, no mismatch | 0 | 66.18 | 38.29 | 93.60 |
| ss_cold sample 1 | 0 | 69.42 | 36.72 | 93.48 |
| ss_cold sample 2 | 0 | 67.48 | 37.33 | 92.56 |
| ss_cold sample 3 | 0 | 69.06 | 38.80 | 93.43 |
| ss_cold sample 4 | 0 | 69.98 | 38.78 | 93.70 |
| ss_cold sample 5 | **2** | **70.16** | 38.44 | 93.28 |
| ff_cold, no mismatch | 0 | 54.38 | 52.60 | 96.26 |
| ff_cold sample 1 | 0 | 55.18 | 52.50 | 96.22 |
| ff_cold sample 2 | 0 | 54.39 | 52.00 | 96.17 |
| ff_cold sample 3 | 0 | 54.90 | 52.30 | 95.81 |
| ff_cold sample 4 | 0 | 55.21 | 52.34 | 95.88 |
| ff_cold sample 5 | 0 | 55.35 | 52.42 | 96.54 |

## What it shows

The row function_mismatch is missed at ss_cold. In sample 5, way 0's N output has a pulse at 20.32 ns, in the l = 14 frame, that lasts 350.8 ps, 70.16% of the period, against the 70% of a whole half-cycle. The bench counts it as a runt and that N half-cycle as missing, which makes 2 errors. The pulses next to it last 339.1 ps (19.83 ns) and 337.7 ps (20.83 ns). All three fall about 0.7 to 1.7 ns after way 0 un-parks at 19.17 ns, while the primary currents of the three ways still settle from the un-parks at the start of the frame.

No sample shows a half-cycle lost or added by the retime flop or the latches: the only errors are those of this one pulse, which is there but too wide. At ss_cold the outputs spend more than half of each period above half of vpa even without mismatch (widest 66.18%, mean width 56 to 60% on each output), and the widest pulses come just after un-parks. That points at the slow bridge letting the primary current, which is large just after an un-park, slow the falling edges. This was not traced further. At ff_cold the widest pulse is 54 to 55%. The margin at ss_cold is therefore thin before mismatch is added, and mismatch in the bridge and its drivers takes the last of it. The miss stands in signoff/pending and in doc/failures.md. It is not fixed.

signoff printed the ff_cold part of the row as "not measured", because all five samples there gave the same count (0), which by itself shows nothing of the mismatch. The pulse margins above do move between the samples (widest pulse 54.39 to 55.35%), so the mismatch does act at ff_cold. The row in `benches/crossings.toml` still judges the cycle count only.

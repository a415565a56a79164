# Function bench over mismatch

The function bench (codes 1, 14 and 17, one frame each, whole circuit with the extracted output stage, 43.5 ns) counts carrier half-cycles per way and frame against the code's slot counts, and counts as an error every pulse that is not a whole half-cycle. A whole half-cycle reaches 90% of vpa and lasts 30% to 70% of the carrier period, measured at half of vpa. The bench also prints the narrowest and the widest steady pulse and the narrowest and the widest first pulse after a park, in percent of the period (doc/pulse_width.md). CI runs it at every corner without mismatch. Because mismatch in the delay chain, the retime flop, the latches and the drivers can eat the timing and the pulse-width margins, it is also run with five mismatch samples at ss_cold and ff_cold, the slow and the fast extreme, outside CI.

## The run

`make function-mismatch`, which runs `signoff sim benches/crossings.toml function --corner ss_cold,ff_cold --samples 5 -j 3` into `build/crossings/function_mismatch`: five samples (seeds 1 to 5) and one run without mismatch at each corner, on the tree of commit 22748a8 (extracted output stage with its gate drivers on vpa and the 20 um park segment, schematic squarer, gates and predrivers), run on 2026-12-21. The rows of `benches/crossings.toml` allowed 0 cycle errors in every sample, widest steady pulses of at most 55% and widest first pulses of at most 65%. The rows of the narrowest steady pulse (at least 45%) and the narrowest first pulse (at least 35%) were added after this run, whose figures hold them.

| run | cycle errors | steady narrowest | steady widest | first narrowest | first widest | lowest peak (% of vpa) | retime setup, hold (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold, no mismatch | 0 | 47.49 | 52.36 | 45.91 | 49.46 | 92.29 | 0.507, 1.305 |
| ss_cold sample 1 | 0 | 47.15 | 53.47 | 46.16 | 50.69 | 92.68 | 0.494, 1.308 |
| ss_cold sample 2 | 0 | 46.86 | 52.43 | 45.32 | 49.23 | 91.92 | 0.510, 1.295 |
| ss_cold sample 3 | 0 | 46.26 | 53.64 | 45.90 | 49.10 | 92.43 | 0.503, 1.294 |
| ss_cold sample 4 | 0 | 46.77 | 54.72 | 46.46 | 49.67 | 91.86 | 0.510, 1.304 |
| ss_cold sample 5 | 0 | 45.21 | 54.32 | 44.78 | 49.29 | 91.78 | 0.503, 1.301 |
| ff_cold, no mismatch | 0 | 50.17 | 51.26 | 50.43 | 51.93 | 96.88 | 0.795, 1.133 |
| ff_cold sample 1 | 0 | 50.00 | 52.02 | 50.54 | 52.58 | 96.96 | 0.795, 1.133 |
| ff_cold sample 2 | 0 | 49.82 | 51.74 | 50.23 | 51.72 | 96.97 | 0.798, 1.131 |
| ff_cold sample 3 | 0 | 49.83 | 51.69 | 50.43 | 51.71 | 97.04 | 0.795, 1.129 |
| ff_cold sample 4 | 0 | 50.01 | 52.00 | 50.71 | 51.89 | 96.98 | 0.798, 1.132 |
| ff_cold sample 5 | 0 | 49.16 | 51.98 | 49.76 | 51.79 | 97.20 | 0.797, 1.131 |

Pulse widths are in percent of the carrier period. The retime margins are the gate's retime flop's setup and hold against the encoder's PWM bits.

## What it shows

Every sample counts 0 cycle errors at both corners, and every pulse of every sample lies within the architecture's bounds: steady pulses within 45.21 to 54.72% of the period at ss_cold and 49.16 to 52.02% at ff_cold, first pulses after a park within 44.78 to 50.69% and 49.76 to 52.58%. The tightest margins are at ss_cold, where sample 4's widest steady pulse is 0.28 points inside 55% and sample 5's narrowest 0.21 points inside 45%, and the lowest peak of a half-cycle is 91.78% of vpa against the 90% of a whole one.

The earlier run of this bench over mismatch, before the output stage's repairs were merged, spread the steady pulses over 44.71 to 54.04% and the first P half-cycle over 31.89 to 36.17% at ss_cold, because the 280 um park segment held that half-cycle back. The 20 um park segment removed that term (doc/pulse_width.md).

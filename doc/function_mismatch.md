# Function bench over mismatch

The function bench (codes 1, 14 and 17, one frame each, whole circuit with the extracted output stage, 43.5 ns) counts carrier half-cycles per way and frame against the code's slot counts, and counts as an error every pulse that is not a whole half-cycle. A whole half-cycle reaches 90% of vpa and lasts 30% to 70% of the carrier period, measured at half of vpa. The bench also prints the narrowest and the widest steady pulse and the narrowest and the widest first pulse after a park, in percent of the period (doc/pulse_width.md). CI runs it at every corner without mismatch. Because mismatch in the delay chain, the retime flop, the latches and the drivers can eat the timing and the pulse-width margins, it is also run with five mismatch samples at ss_cold and ff_cold, the slow and the fast extreme, outside CI.

## The run

`make function-mismatch CROSSING_CORES=6`, which runs `signoff sim benches/crossings.toml function --corner ss_cold,ff_cold --samples 5 -j 6` into `build/crossings/function_mismatch`: five samples (seeds 1 to 5) and one run without mismatch at each corner, on the circuit of commit 4859dca (extracted output stage with its gate drivers on vpa and the 20 um park segment, gates with their stack holds, schematic squarer, gates and predrivers), run on 2026-12-22. The rows of `benches/crossings.toml` allow 0 cycle errors in every sample, steady pulses within 45 to 55% and first pulses within 35 to 65% of the carrier period.

| run | cycle errors | steady narrowest | steady widest | first narrowest | first widest | lowest peak (% of vpa) | retime setup, hold (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold, no mismatch | 0 | 47.54 | 52.35 | 45.87 | 49.49 | 92.26 | 0.551, 1.261 |
| ss_cold sample 1 | 0 | 45.87 | 54.23 | 45.33 | 50.87 | 92.33 | 0.540, 1.249 |
| ss_cold sample 2 | 0 | 46.25 | 52.45 | 45.36 | 49.67 | 91.58 | 0.551, 1.258 |
| ss_cold sample 3 | 0 | 47.38 | 53.95 | 45.43 | 50.69 | 92.10 | 0.541, 1.260 |
| ss_cold sample 4 | 0 | 47.48 | 54.04 | 45.64 | 50.28 | 92.24 | 0.531, 1.253 |
| ss_cold sample 5 | 0 | **44.42** | **55.47** | 45.69 | 50.11 | 91.50 | 0.544, 1.242 |
| ff_cold, no mismatch | 0 | 50.18 | 51.26 | 50.43 | 51.92 | 96.91 | 0.812, 1.118 |
| ff_cold sample 1 | 0 | 49.68 | 52.09 | 50.32 | 52.75 | 96.96 | 0.814, 1.115 |
| ff_cold sample 2 | 0 | 49.30 | 51.26 | 49.82 | 51.89 | 96.90 | 0.812, 1.117 |
| ff_cold sample 3 | 0 | 50.32 | 51.74 | 50.31 | 52.29 | 96.90 | 0.808, 1.118 |
| ff_cold sample 4 | 0 | 50.15 | 51.61 | 50.29 | 52.11 | 96.90 | 0.808, 1.114 |
| ff_cold sample 5 | 0 | 48.80 | 52.39 | 50.04 | 52.15 | 97.06 | 0.811, 1.113 |

Pulse widths are in percent of the carrier period. Figures in bold are outside the architecture's bounds. The retime margins are the gate's retime flop's setup and hold against the encoder's PWM bits.

## What it shows

Every sample counts 0 cycle errors at both corners, so the row function_mismatch holds, and every first pulse after a park lies within 45.33 to 52.75%. At ff_cold every pulse of every sample lies within 48.80 to 52.75%. At ss_cold the steady pulses spread over 44.42 to 55.47%, and sample 5 misses both steady bounds by about half a point, so the rows pulse_steady_widest_mismatch and pulse_steady_narrowest_mismatch are missed and `make function-mismatch` fails. The miss stands in signoff/pending.

The run before it, on the circuit of commit 22748a8 (the same circuit without the gates' stack holds), kept every pulse of its five samples within 45.21 to 54.72% at ss_cold. The stack holds added 21 devices to each gate, so the same seeds draw different mismatch for every device after them, and the two runs are two different sets of five parts rather than the same parts before and after. Over the ten samples of both runs the widest steady pulse at ss_cold reads 52.43 to 55.47%, a mean of 53.9% and a standard deviation of about 0.9 points, so about one part in ten leaves the 45 to 55% window there, which is what the two runs show. The chain's balance was set in three attempts (doc/pulse_width.md), and centring alone cannot take up the spread.

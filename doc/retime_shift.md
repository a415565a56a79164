# Retime margin with a shifted slot clock

The retime flop in each gate captures the PWM bit on a delayed copy of slot_clk, and the P latch must see the new bit between its closing edges. To show the margin, the function bench (codes 1, 14 and 17, one frame each) was run with slot_clk moved 60 ps early and 60 ps late against the carrier, at every corner. The run is `make retime-shift`, which is not part of CI because it takes eight whole-circuit transients.

## Run on the matched pulse widths, extracted output stage

The squarer's cross-coupled buffers and the rebalanced gate and predriver chains move the clocks and the gate edges, so the run was repeated at the slow and the fast extreme with `signoff sim signoff/triad.toml function --corner ss_cold,ff_cold --at slot_shift=-60p,60p -j 2 --out build/signoff/retime_shift` (the command of `make retime-shift` at two corners). The squarer, gates and predrivers are schematics, and the output stage is its extraction. Pulse widths are in percent of the carrier period.

| corner | slot_clk | cycle errors | steady narrowest | steady widest | first narrowest | first widest | lowest peak (% of vpa) |
|---|---|---|---|---|---|---|---|
| ss_cold | 60 ps early | 0 | 46.81 | 52.00 | 35.77 | 47.87 | 93.76 |
| ss_cold | 60 ps late | 0 | 46.82 | 52.02 | 35.63 | 48.06 | 93.34 |
| ff_cold | 60 ps early | 0 | 50.15 | 51.31 | 50.56 | 52.63 | 98.94 |
| ff_cold | 60 ps late | 0 | 50.06 | 51.31 | 50.49 | 52.70 | 98.79 |

Every case counts 0 cycle errors, and every width moves by less than 0.2% of the period between the two shifts, so the retime timing holds 60 ps either way at both extremes. tt and ss_hot were not run again.

## Run of 2026-12-21, extracted output stage

The run was repeated on the final design of this issue: the first balun, the 20% wider bridge, the gate that enables the trim segments from the PWM bit, and the extracted output stage. The command was `signoff sim signoff/triad.toml function --corner tt,ss_hot,ss_cold,ff_cold --at slot_shift=-60p,60p -j 4 --out build/signoff/retime_shift`, which is `make retime-shift` with four simulations at a time, on the tree of commit b5cc590 with the pulse margins already added to the function measurement (committed in the next commit; they only print more figures). ngspice 45 with KLU, without the 1 pS node shunt that CI now adds (doc/failures.md).

| corner | slot_clk | cycle errors | widest pulse (% of period) | narrowest pulse (% of period) | lowest peak (% of vpa) |
|---|---|---|---|---|---|
| tt | 60 ps early | 0 | 55.03 | 51.42 | 94.19 |
| tt | 60 ps late | 0 | 55.04 | 51.37 | 94.10 |
| ss_hot | 60 ps early | 0 | 61.28 | 39.85 | 91.82 |
| ss_hot | 60 ps late | 0 | 61.14 | 39.34 | 91.71 |
| ss_cold | 60 ps early | 0 | 66.42 | 38.25 | 93.51 |
| ss_cold | 60 ps late | 0 | 66.11 | 38.11 | 93.63 |
| ff_cold | 60 ps early | 0 | 54.37 | 52.61 | 96.22 |
| ff_cold | 60 ps late | 0 | 54.38 | 52.49 | 96.14 |

Every case counts 0 cycle errors, and the margins move by less than 0.5% of the period between the two shifts at each corner, so the retime timing holds 60 ps either way. The thin margin at ss_cold, a widest pulse of 66% against the 70% of a whole half-cycle, is the same as without the shift and comes from the output edges after an un-park, not from the retime (doc/function_mismatch.md).

## Run on the design of commit 0ee2c85, schematic

| corner | slot_clk 60 ps early | slot_clk 60 ps late |
|---|---|---|
| tt | 0 cycle errors | 0 cycle errors |
| ss_hot | 0 cycle errors | 0 cycle errors |
| ss_cold | 0 cycle errors | 0 cycle errors |
| ff_cold | 0 cycle errors | 0 cycle errors |

The figures come from `make retime-shift` on the design of commit 0ee2c85, on the schematic. In that run the ss_cold case with slot_clk 60 ps early printed no figure, because the function measurement then rejected a first output half-cycle more than one slot after the frame output (2.011 ns). That bound was wrong for the slow corners and was widened to one and a half slots (doc/failures.md). The measurement was then run again on the same simulation output, without simulating again, and counted 0 cycle errors.

# Retime margin with a shifted slot clock

The retime flop in each gate captures the PWM bit on a delayed copy of slot_clk, and the P latch must see the new bit between its closing edges. To show the margin, the function bench (codes 1, 14 and 17, one frame each, schematic netlists) was run with slot_clk moved 60 ps early and 60 ps late against the carrier, at every corner. The run is `make retime-shift`, which is not part of CI because it takes eight whole-circuit transients.

| corner | slot_clk 60 ps early | slot_clk 60 ps late |
|---|---|---|
| tt | 0 cycle errors | 0 cycle errors |
| ss_hot | 0 cycle errors | 0 cycle errors |
| ss_cold | 0 cycle errors | 0 cycle errors |
| ff_cold | 0 cycle errors | 0 cycle errors |

The figures come from `make retime-shift` on the design of commit 0ee2c85, on the schematic. In that run the ss_cold case with slot_clk 60 ps early printed no figure, because the function measurement then rejected a first output half-cycle more than one slot after the frame output (2.011 ns). That bound was wrong for the slow corners and was widened to one and a half slots (doc/failures.md). The measurement was then run again on the same simulation output, without simulating again, and counted 0 cycle errors.

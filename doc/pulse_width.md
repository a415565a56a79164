# Output pulse width

Each bridge output carries whole carrier half-cycles. Its pulse starts on a rising clock edge (clk_p for out_p, clk_n for out_n) and ends on the falling edge of the same clock, so its width is the clock's high time plus the difference between the rise and the fall delay of every stage on the way. You can read the width from the function bench, which prints the narrowest and the widest steady pulse and the narrowest and the widest first pulse after a park (`steady_narrowest_pct`, `steady_widest_pct`, `first_narrowest_pct`, `first_widest_pct`, in percent of the carrier period, at half of vpa). A pulse is first when no pulse of the same output ended within 1.25 periods before it. The stress bench prints the same figures for its un-parks and reset releases, and leaves out the pulses that rst_n cuts short. The project rows hold steady pulses within 45 to 55% and first pulses within 35 to 65% at every corner.

## Terms of the width

The function bench saves the clocks, the gate outputs (ap, an), the predriver outputs (d0p and the like) and the bridge gates (g0p and the like) of every way, so the width can be followed stage by stage. The table gives the mean change of the width across each stage at ss_cold, in percent of the period, over the steady pulses and over the first pulses after a park. The runs are the function bench at ss_cold on the schematic squarer, gates and predrivers with the extracted output stage.

| term | steady, before | steady, after | first, before | first, after |
|---|---|---|---|---|
| clock high time under the real load (mean, widest) | 51.2, 56.5 | 50.4, 52.0 | 50.0, 51.3 | 50.1, 50.9 |
| gate NAND (clk to ap) | +4.6 | -0.1 | +3.0 | -0.1 |
| predriver taper (ap to d) | +4.1 | +1.0 | +2.6 | +0.2 |
| last driver stage (d to g, output stage) | -1.7 | -2.3 | -2.4 | -2.1 |
| bridge, park segment and output network (g to out) | +2.9 | +0.5 | -4.0 | -5.9 |
| output pulse (mean, narrowest to widest) | 61.1, 55.3 to 73.4 | 49.5, 46.8 to 52.0 | 49.2, 42.3 to 56.8 | 42.3, 35.7 to 48.1 |

"Before" is the design of commit 1cee49f (run build/work/base_function_ss_cold, 12 cycle errors), "after" is the design of this change (run build/work/fn3_ss_cold, 0 cycle errors).

Two terms were found and removed where they arise:

- The clocks stretched together after every un-park, both to 56% at ss_cold. A replay of that run's supplies into the squarer with its real load (build/work/sq_replay_ss_cold) shows why: the chip's rails move together against the board ground by up to 70 mV, ringing on the package, and sag at the un-park, while the AC-coupled inputs hold their bias against the board ground, so both inverters' trip points move against their inputs alike. A vss and vdd shift of the same sign alone stretched both clocks to 58% (build/work/sq_bounce). Cross-coupled inverters of three quarters of the buffer between the two buffer outputs make the buffers switch on the difference of the two sides, which a shift of both leaves alone. The replay then reads at most 51.4% (build/work/sq_xbuf3q), against 54.2% with a quarter-size cross-coupling at the outputs and 55.2% with a bias loop three times faster.
- The gate's NAND rose 11 ps slower than its stacked pull-down fell, and the predriver's first stage fell 14 ps slower than it rose, which widened every pulse by about 6% at ss_cold in the block bench of the chain. With the NAND's clock PMOS at 7 um and the first taper stage's NMOS at 10 um the chain is balanced within 0.5% at ss_cold and ff_cold (block bench, build/work/chain_C_ss_cold and chain_C_ff_cold). They are 6.8 um and 9.8 um, so that the bridge output, not the chain alone, lasts half a period at ss_cold, which takes up the 2% by which the last driver stage and the bridge narrow the pulse there.

The enable drivers, which ran at a fanout of about 24 into the segment gates, now run at 4.5. The block bench `benches/dev/pulse_chain.spice` (run by hand with `signoff sim benches/dev/chain.toml pulse_chain --corner ss_cold`) prints the same terms for way 0's P side at full duty on ideal supplies.

## The first P half-cycle

The first P half-cycle after a park is still narrow at the slow corners: 35.7% of the period at ss_cold and 36.5% at ss_hot, 31.9 to 36.2% over the mismatch samples at ss_cold (doc/function_mismatch.md), and 34.0% after an un-park in the stress bench at ss_cold (build/work/stress2_ss_cold). Two effects meet at its rising edge, and they cannot be told apart in the function bench. The park segment is released from enP, and its gate falls about 650 ps after enP at ss_cold (build/work/chain_dev_ss_cold), while the first P half-cycle reaches the bridge about 500 ps after enP, so the park NMOS still pulls out_p down through that half-cycle. It cost 9% of the period even on the first un-park after reset, where no primary current flows (build/work/fn3_ss_cold, way 0 at 7.2 ns). The same park NMOS carries the primary current that the way un-parks against through the P edge.

Releasing both parks with the trim enable, which follows the PWM bit about a slot ahead, was tried. It lifted the first pulses at ss_cold to 45.6 to 50.5% (build/work/fn4_ss_cold), but without the park NMOS the un-park current pulled the outputs 0.25 V below vss instead of 0.17 V, and the stress bench's vpeak_l18 rose from 1.286 V to 1.353 V at ss_cold (build/work/base_stress_ss_cold against build/work/stress_ss_cold, set by a trim-segment PMOS at an un-park). That trade was not kept. The first pulse's remaining error therefore belongs to the un-park current of the output network, and to the park gate's delay in the output stage.

## With the shielded output stage

The output stage that runs its gate drivers on vpa and has a park segment sized for equal loop resistances (20 um) came in with the merge of main, together with the pads' capacitance returned to the die's ground. On that stage the function bench at ss_cold reads steady pulses of 46.5 to 51.7% and first pulses of 45.9 to 49.5%, with 0 cycle errors (build/work/fnm_ss_cold). The smaller park NMOS no longer holds the first P half-cycle back, and the clocks stay within 48.1 to 51.7%. The stress bench at ss_cold on the same tree reads steady pulses of 45.9 to 52.0% and first pulses of 44.4 to 50.4% (build/work/stressm_ss_cold). The figures of the first P half-cycle in the section above were made before that merge. Over five mismatch samples that design kept every pulse within 45.21 to 54.72% at ss_cold, and with the gates' stack holds, whose added devices draw a different set of samples from the same seeds, one sample of five reads 44.42 to 55.47% (doc/function_mismatch.md).

At ss_hot on the merged stage the widths are within bounds (steady 47.1 to 51.3%), but way 0's first N half-cycle after the un-park at 19.39 ns peaks at 89.7% of vpa, below the 90% of a whole half-cycle, and the bench counts 2 cycle errors (build/work/fnm_ss_hot). The same stage with the squarer, gates and predrivers of commit 1cee49f, whose pulses last 55 to 62%, peaks at 91.8% there (build/work/mainonly_ss_hot). The first N edge rises against the un-park current, and a pulse of half a period leaves it less time to reach vpa. The trim NMOS's NOR driver also let its gate fall about 100 ps after the main gate, so the enabled trim NMOS still pulled out_n down. With NOR pull-downs twice as wide that half-cycle peaks at 90.6% at ss_hot and the bench counts 0 cycle errors at every corner (doc/failures.md, First N half-cycle short of vpa at ss_hot).

## Attempts

The chain's balance was set in these steps, each run as the function bench at ss_cold without mismatch on the schematic with the extracted output stage (widths in percent of the period):

| gate NAND clock PMOS, first taper NMOS | run | steady | first |
|---|---|---|---|
| 6 um, 9 um (commit 1cee49f, old squarer) | build/work/base_function_ss_cold | 55.3 to 73.4 | 42.3 to 56.8 |
| 9 um, 12 um (block bench only) | build/work/chain_A_ss_cold | chain -7.4 | |
| 7.5 um, 10.5 um | build/work/fn1_ss_cold | 42.3 to 47.8 | 32.6 to 44.1 |
| 7 um, 10 um | build/work/fn2_ss_cold | 45.4 to 50.9 | 34.4 to 46.8 |
| 6.8 um, 9.8 um (kept) | build/work/fn3_ss_cold | 46.8 to 52.0 | 35.7 to 48.1 |
| 6.8 um, 9.8 um, parks from the trim enable (not kept) | build/work/fn4_ss_cold | 46.8 to 51.8 | 45.6 to 50.5 |


# Output pulse width

Each bridge output carries whole carrier half-cycles. Its pulse starts on a rising clock edge (clk_p for out_p, clk_n for out_n) and ends on the falling edge of the same clock, so its width is the clock's high time plus the difference between the rise and the fall delay of every stage on the way. You can read the width from the function bench, which prints the narrowest and the widest steady pulse and the narrowest and the widest first pulse after a park (`steady_narrowest_pct`, `steady_widest_pct`, `first_narrowest_pct`, `first_widest_pct`, in percent of the carrier period, at half of vpa). A pulse is first when no pulse of the same output ended within 1.25 periods before it. The stress bench prints the same figures for its un-parks and reset releases, and leaves out the pulses that rst_n cuts short. The project rows hold steady pulses within 45 to 55% and first pulses within 35 to 65% at every corner.

## Terms of the width

The function bench saves the clocks, the gate outputs (ap, an), the predriver outputs (d0p and the like) and the bridge gates (g0p and the like) of every way, so the width can be followed stage by stage. The table gives the mean change of the width across each stage at ss_cold, in percent of the period, over the steady pulses and over the first pulses after a park. The runs are the function bench at ss_cold on the schematic squarer, gates and predrivers with the extracted output stage.

| term | steady, before | steady, after | first, before | first, after |
|---|---|---|---|---|
| clock high time under the real load (mean, widest) | 51.2, 56.5 | 50.4, 51.9 | 50.0, 51.3 | 50.1, 50.9 |
| gate NAND (clk to ap) | +4.6 | -0.1 | +3.0 | -0.3 |
| predriver taper (ap to d) | +4.1 | +1.0 | +2.6 | +0.2 |
| last driver stage (d to g, output stage) | -1.7 | -2.3 | -2.4 | -1.7 |
| bridge, park segment and output network (g to out) | +2.9 | +0.5 | -4.0 | -0.9 |
| output pulse (mean, narrowest to widest) | 61.1, 55.3 to 73.4 | 49.5, 46.8 to 51.8 | 49.2, 42.3 to 56.8 | 47.4, 45.6 to 50.5 |

"Before" is the design of commit 1cee49f (run build/work/base_function_ss_cold, 12 cycle errors), "after" is the design of this change (run build/work/fn4_ss_cold, 0 cycle errors).

Three terms were found and removed where they arise:

- The clocks stretched together after every un-park, both to 56% at ss_cold. A replay of that run's supplies into the squarer with its real load (build/work/sq_replay_ss_cold) shows why: the chip's rails move together against the board ground by up to 70 mV, ringing on the package, and sag at the un-park, while the AC-coupled inputs hold their bias against the board ground, so both inverters' trip points move against their inputs alike. A vss and vdd shift of the same sign alone stretched both clocks to 58% (build/work/sq_bounce). Cross-coupled inverters of three quarters of the buffer between the two buffer outputs make the buffers switch on the difference of the two sides, which a shift of both leaves alone. The replay then reads at most 51.4% (build/work/sq_xbuf3q), against 54.2% with a quarter-size cross-coupling at the outputs and 55.2% with a bias loop three times faster.
- The gate's NAND rose 11 ps slower than its stacked pull-down fell, and the predriver's first stage fell 14 ps slower than it rose, which widened every pulse by about 6% at ss_cold in the block bench of the chain. With the NAND's clock PMOS at 7 um and the first taper stage's NMOS at 10 um the chain is balanced within 0.5% at ss_cold and ff_cold (block bench, build/work/chain_C_ss_cold and chain_C_ff_cold). They are 6.8 um and 9.8 um, so that the bridge output, not the chain alone, lasts half a period at ss_cold, which takes up the 2% by which the last driver stage and the bridge narrow the pulse there.
- The park segment was released from enP, and its gate falls about 650 ps after enP at ss_cold (build/work/chain_dev_ss_cold), while the first P half-cycle reaches the bridge about 500 ps after enP. The park NMOS therefore still held out_p low through the first P half-cycle, which lost 9 to 12% of the period at ss_cold even after an un-park with no primary current (build/work/fn3_ss_cold). Both parks are now released with the trim enable, which follows the PWM bit about a slot ahead, and engaged when enN falls, so the park and the trim segments swap together.

The enable drivers, which ran at a fanout of about 24 into the segment gates, now run at 4.5. The block bench `benches/dev/pulse_chain.spice` (run by hand with `signoff sim benches/dev/chain.toml pulse_chain --corner ss_cold`) prints the same terms for way 0's P side at full duty on ideal supplies.

What remains of the first pulse's error is the primary current that a way un-parks against, a term of the output network and the output stage. At ss_cold it moves the first P half-cycle by -1.5 to +2.2% of the period and the first N half-cycle by -2.8 to -3.5% against the steady pulses (build/work/fn4_ss_cold).

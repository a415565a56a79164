# Design failures

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations unless stated.

## Squarer

**Clocks never settled at ss_cold.** A first inverter of 3/6.6 um drove a second stage 2.7 times its input width and had a gain of about 1 at 2 GHz, so the duty stayed at 57%. The first stage was widened to 6/13.2 um (fanout 1.3 into the second stage) and the coupling capacitor raised to 386 fF.

**Duty skewed by trip-point mismatch.** The first two stages used different finger widths, so their trip points differed by 45 mV at ss_cold. Both stages now use the same finger width.

**Skew of -5.4 ps at tt.** A P/N ratio of 2.5 in every stage made clk_p and clk_n cross unevenly. The ratio was set to 2.2 in the first two stages; the output stage is 44 um against 24 um, a ratio of 1.83.

**Optimistic phase margin.** A two-node ratio method read 91 deg where the loop has 82 deg. The stability bench now uses Middlebrook's double injection in its Norton form, which agreed with a series-source reference to 0.1 deg.

**Start-up edges paired wrongly.** The 20-80% edge measure searched both crossings from the same time and paired unrelated edges. The 80% crossing is now searched from the 20% one.

**Clocks stretched together after every un-park.** At ss_cold both clocks reached 56% after an un-park, because the die's rails rang against the board ground on the package and sagged, while the AC-coupled inputs hold their bias against the board ground (supply replay into the squarer with its real load, build/work/sq_replay_ss_cold in the pulses worktree). Cross-coupled inverters of three quarters of the buffer between the two buffer outputs make the buffers switch on the difference of the sides, and the replay then reads at most 51.4% (doc/pulse_width.md).

**Start-up bench too slow with whole gates as the load.** Three gate instances on each clock took about 8 minutes a corner. The benches now load each clock with the gates' exact clock-input devices (benches/clock_load.spice) and 60 fF, and a test holds those devices to the gate netlist.

## Gate and predriver

**P latch metastable at ss_cold.** A 0.8 um latch NAND drove the heavily loaded enP, which then took over 500 ps to settle, and ap produced runt pulses. The latch now uses a larger clocked-inverter input with a PMOS clear on its inverted node.

**Retime output 250 ps after clk_p failed at ss_cold.** The delay chain, the flop and the P latch all slow down about 1.7 times at ss_cold while the carrier half-period stays 250 ps, so the bit reached the P latch about 445 ps after clk_p and missed the closing edge (37 cycle errors). The chain is tuned so that the retime output moves about 155 ps after clk_p at tt, 260 to 275 ps at ss_cold and about 105 ps at ff_cold, and the flop's rise and fall were evened to within 6 ps.

**Steady pulses at 57 to 61% at the slow corners.** The gate's NAND rose 11 ps slower than its stacked pull-down fell, and the predriver's first stage fell 14 ps slower than it rose, which widened every pulse by about 6% at ss_cold. A NAND clock PMOS of 9 um with a first taper NMOS of 12 um overcorrected the chain to -7.4%, so the sizes were interpolated to 6.8 um and 9.8 um, which centre the bridge output rather than the chain alone at ss_cold (doc/pulse_width.md).

**First P half-cycle held back by the park segment.** With the 280 um park segment the park gate fell about 650 ps after enP at ss_cold while the first P half-cycle reached the bridge about 500 ps after it, which cost about 9% of the period. Releasing the parks with the trim enable lifted the first pulses to 45.6% but pulled the outputs 0.25 V below vss and raised vpeak_l18 to 1.353 V, so it was reverted. The 20 um park segment of the output stage then removed the term.

**Retime margins could not be seen in the benches.** The co-simulation's default 1 ns bridge and d_cosim delays put pwm at the retime flop about 0.93 ns ahead of its capture. The bridges are now 1 ps and the d_cosim delay is the routed arrival at the output buffer's input at each corner, and the function bench prints the retime flop's setup and hold margins, at least 0.5 ns at every corner.

**RC delay stage dropped.** An rppd and cmim delay was tried to reduce the corner spread of the retime delay, but the inverter that senses the slow ramp slowed 2.2 times at ss_cold, so the spread grew.

**Gate devices over 1.4 V at ff_cold.** With the output stage repaired, the stress bench's device groups showed 117 gate devices over 1.4 V at ff_cold, up to 1.560 V, and 39 at tt, up to 1.438 V (build/work/stress_all on the tree of commit 22748a8). Three things add. Inner stack nodes of the NAND gates and latches float when their enable falls at a park or a reset and are pushed about 0.24 V below vss, the retime flop's master node was kicked to 1.576 V by the reset edge through its NAND, and platch_b and nlatch_b rise about 0.15 V above vdd on each carrier rising edge while they are high, because the latch's 5 um clock PMOS dumps its channel charge into them before the clocked keeper turns on. The attempts were run as the stress bench at ff_cold and the function bench at ss_cold and ss_hot in a worktree (build/work/NAME there), and screened by replaying way 2's gate and predriver with the inputs and rails of a whole-circuit run (per way, 42 devices over and 1.560 V before any change).

1. Every stack node held hard at a rail by a device gated by the stack's own outer input, and the retime master's NAND with reset on top. The master node came inside the limit, but a node held at a rail was kicked past it by the other input (gate_p_stack 0.15 V above vdd on each clk_p rise while parked), and the group read 141 over, up to 1.695 V [a1_stress_ffc].
2. Followers instead of hard holds, gated by platch_b and nlatch_b, and variants screened by replay: a half keeper on platch_b and nlatch_b of 1 or 2 um (53 to 55 over per way, 1.44 to 1.45 V), the latch's complement clock from the opposite carrier clock (53, 1.446 V, not pursued because it changes the gates' clock-input devices), and the latch input stacks reordered (60, 1.543 V). A 2 um half keeper with holds gated by kp turned the first P half-cycle after an un-park into a runt at ss_hot (8 cycle errors), so it was rejected.
3. Followers that hold each inner stack node a threshold inside its rail, gated by platch_b where they must act before enP moves and by kp elsewhere, reset on top of the master NAND, smaller flop clock inverters and a narrower trim enable pull-up. Every node now has a DC path in every state, and the function bench counts 0 cycle errors at every corner with the pulse widths at ss_cold within 0.05 points of before. The gate group reads 87 of 399 devices over 1.4 V at ff_cold, up to 1.486 V [a3_stress_ffc], and in the CI run of commit 4859dca no gate device passes 1.4 V at tt, ss_hot or ss_cold (1.352 V at tt) while ff_cold reads the same 87 devices and 1.486 V. What remains is platch_b and nlatch_b above vdd on the carrier edges, the local clock complement inverters (1.41 to 1.44 V) and smaller clock kicks, whose fixes change the clock-input devices that the squarer's benches load it with.

The row vpeak_devices is not in signoff/triad.toml, and the miss stands in signoff/pending.

## Output stage

**Crowbar between main and segment devices.** With the last driver stage sped up and the segment NAND and NOR drivers left as they were, the main and segment devices conducted against each other, and the unloaded vpa power rose from 11.6 to 19.5 mW. The segment drivers are now scaled with the last stage.

**Bridge gate edges slow at ss_hot.** A fanout-4 last stage gave 104 and 120 ps edges at ss_hot and 16.11 dBm. A fanout-2 last stage gives 71 and 77 ps and 16.43 dBm, which is most of the gain for its power. The 50 ps target is still missed at ss_hot, and the predriver must drive about 850 um of gate on each d input.

**Timestep too small on the supplies in the stage bench.** The stage bench stopped on the supply nodes at carrier edges. Placing the package resistance before its inductance and setting abstol = 1e-9 and vntol = 1e-5 cured it there without moving the tt figures.

**Full scale short at ss_hot after the balun change.** With a balun of the kind chosen against the un-park dip (see Whole circuit), full scale read 16.53 dBm at ss_hot on the first-cut bridge, against the 16.5 dBm that the schematic must hold before the stage is drawn (fullscale bench, schematic, build/work/network/r7_full_F1_pk_ss_hot). The bridge, the trim and park segments, the last driver stage and the segment NAND and NOR drivers are now 20% wider (bridge PMOS 890 um, bridge NMOS and park segment 280 um, trim units 55 and 17.5 um). This gives 16.87 dBm at ss_hot and 241.4 mW at tt (build/work/network/final_full_ss_hot and final_full_tt), and the predriver now drives about 1030 um of gate on each d input.

**Park gate pulled below ground at a park.** When a way parks, its output falls while the park gate driver is still switching, and the falling output pulls the park gate 0.26 to 0.29 V below ground through the park NMOS's gate-drain capacitance. The last driver stage's peak, which the stress bench prints for the record, reads 1.45 V at tt and 1.46 V at ff_cold across the park gate driver's PMOS (build/work/network/final_stress_tt and final_stress_ff_cold), and 1.45 V at tt and 1.57 V at ff_cold on the final design with the extracted stage (build/work/integ/first_stress_tt and first_stress_ff_cold). The rows judge only devices with a terminal on an output, so no row fails, but the device is stressed past the 1.4 V that the outputs are held to. It was fixed by the park gate driver on vpa, a 20 um park segment and a hold device sized against the coupling (see Driver devices over 1.4 V at ff_cold).

**Driver devices over 1.4 V at ff_cold.** In the ff_cold stress run 63 devices of the last driver stages passed 1.4 V, up to 1.56 V across the park gate driver, in ordinary switching as well as at parks. Their inputs came from vdd (1.32 V), the drawn park and trim gate tracks coupled to switching neighbours, and the park gate was held low by a 16 um device against a 280 um park NMOS. The kb and eb inverters and a new enable buffer now run on vpa, the park and trim gate tracks have supply shields, the park segment is 20 um (which also makes its parked loop resistance equal to the active one), the NOR holds are twice as wide, and two 1 um keepers give the NOR stack nodes a DC path in a disabled unit. No device of the output stage or its drivers passes 1.4 V at any corner (stress bench, extracted stage).

**Full shielding cost full scale.** A shield beside every gate track added 164 fF to each main bridge gate and 60 to 90 fF to each trim gate, and full scale at ss_hot fell to 15.99 dBm. Shields are now shared by each trim unit's pair of risers, lanes are 10 um instead of 12 um, and the main gate and d tracks keep 0.6 to 0.8 um more from their shields.

**LVS short and DRC errors of the first shields.** At a 9 um lane the last shield riser touched the logic drain connectors and shorted vss to the trim gates, and risers that started above the lowest channel shields left 192 Metal4 minimum-area and 96 spacing errors. Lanes are 10 um and the risers start at the lowest shield.

**Metal4 risers 0.22 um apart.** The gate risers in the lanes were 0.4 um wide on a 0.62 um pitch, so each pair stood 0.22 um apart over runs of 24 to 147 um, where the kit's rule M4.e asks 0.24 um beside a line wider than 0.39 um: 156 places. The kit's KLayout deck, as the sign-off runs it, reported none of them. The riser pitch is 0.64 um; the risers still end 0.38 um inside their 10 um lane, the loop resistances are unchanged, and Magic's extraction gives the trim and park gate nets 2 to 5% less capacitance to vss.

**Extraction stopped on a floating rail.** Once no device used vdd, the right-hand vdd rail floated and the finger merge stopped on its floating-net line. vdd is drawn on the left edge only.

**Stress post killed at tt.** With every device of the macro judged, spicelib read the stress bench's 400 traces at once in 19 GB. benches/raw.py now reads 40 traces at a time, in 0.6 GB.

**First N half-cycle short of vpa at ss_hot.** With the shielded stage and pulses of half a period, way 0's first N half-cycle after an un-park peaked at 89.7% of vpa at ss_hot, under the 90% of a whole half-cycle (2 cycle errors, function bench, build/work/fnm_ss_hot in the pulses worktree). The trim NMOS's NOR driver let its gate fall about 100 ps after the main gate, so the enabled trim NMOS still pulled out_n down while the bridge PMOS raised it. A last driver stage 20% wider did not help (89.8%, build/work/x2_fn_ss_hot in a scratch copy). NOR pull-downs twice as wide read 90.6% with 0 cycle errors at ss_hot and 92.3% at ss_cold (build/work/nor2_fn_ss_hot and nor2_fn_ss_cold), and full scale at ss_hot rose to 16.55 dBm (build/work/nor2_full_ss_hot).

**Un-park excursion grew with the small park segment.** The 280 um park NMOS let go about 0.2 ns after the main gate at ss_hot and clamped the un-park current. Without it the outputs pass vss by up to 0.25 V at the slow corners. The device rows hold; the rule stays listed in signoff/pending.

## Whole circuit

**Singular matrix in the balun.** The series tuning capacitors left the primary loops and the secondary chain without a DC path, so the operating point failed. Each series capacitor has a 100 kohm bleed resistor across it, which changes its Q by less than 1%.

**Standard cells defined twice.** The kit's standard-cell library was included in every deck while the sign-off tool already adds the cells that a deck uses. The library include was removed.

**Encoder never reset.** The encoder's asynchronous reset acts on a falling edge of rst_n, and rst_n started low with no edge, so the registers stayed unknown and the ways never ran. The bench slot clock then started high, so that its first falling edge arrived while rst_n was still low. The encoder's co-simulation wrapper now gives a 1 ps power-on reset pulse, so its registers clear with rst_n low from time zero.

**Encoder outputs one slot_clk period late in co-simulation.** The co-simulated encoder's registered outputs reached the gates at the slot_clk falling edge after the one that launched them. The cause is two delays of 1 ns that ngspice gives by default and that `spice/triad.spice` does not set: the adc_bridge's rise_delay and fall_delay, which hold slot_clk and every other input back by 1 ns before Icarus sees them, and the d_cosim model's delay parameter, which schedules every output 1 ns after the event that made it. Together they make 2 ns, one slot_clk period. The deck `tests/cases/cosim_delay.cir`, a falling-edge flop (`tests/cases/cosim_flop.sv`) through the same bridges and written after ngspice's own Icarus examples, reads 2.025 ns from the falling clock to the output with the defaults and 0.027 ns with both delays at 1 ps (ngspice 45, `tests/test_cosim_delay.py`, run in `make test`). This is ngspice's documented behaviour, not an ngspice fault. In the benches each PWM bit therefore changes at a slot_clk falling edge, half a period from the retime flop's capturing edge, and the latency from code to output is one slot_clk period longer than the real encoder's, whose clock-to-output is 0.13 to 0.45 ns. The co-simulation thus gives the retime flop more setup time than the real encoder will, so the encoder-to-retime margin must be shown with the encoder's routed netlist. The bridges are now 1 ps and the d_cosim delay is the routed arrival at the output buffer's input at each corner, and the benches' code and reset steps were moved to that latency.

**Double clock edges in the encoder.** An adc_bridge with separate low and high thresholds passes an unknown state between them, and Icarus counts 1 to X and X to 0 as two falling edges. Both thresholds are set to half the supply.

**Whole-circuit transient far over its CPU budget.** The first full-scale run took 36 CPU-seconds per simulated nanosecond, against a budget of 7. ngspice lowers trtol to 1 when XSPICE devices are present, and the deck forced a 1 ps step. The decks set xtrtol = 7 and a 10 ps print step, which let the time step follow the truncation error.

**Level transfer bowed by the bench balun.** The first balun tuned each primary with a series capacitor to near resonance, so a parked way's primary formed a low-impedance loop that loaded the shared secondary. A way alone then saw about 12 ohm instead of more than the 30 ohm of full scale, its current doubled, and the output depended strongly on the difference between a way's active and parked resistance. The sweep at tt read 0.54 LSB at l = 6, and a trim unit moved a lone way by 3% instead of 0.3%. The balun now cancels only 60% of each winding's reactance, chosen by benches/balun_design.py so that a 2 ohm difference between active and parked resistance moves the transfer by less than 1%.

**Output nodes dip below ground when a way un-parks.** A parked way carries the loop current through its NMOS devices, so its outputs sit up to about 0.1 V away from ground. When it un-parks, the falling bridge gate couples through the gate-drain capacitance into the output before the PMOS takes over, and the output dips to about -0.23 V for some 20 ps. A disabled trim PMOS then sees its high gate against that dip, and the bridge PMOS sees vpa across it. The stress rows read 1.46 V at tt and 1.54 V at ff_cold (stress bench, schematic, first balun). The device-voltage budget had allowed 30 mV for this term. Attempts so far:

1. The balun retune above. Stress at tt 1.45 to 1.46 V and at ff_cold 1.54 V (stress bench, schematic).
2. Every last driver stage that sets an output device's gate (bridge, trim NAND and NOR, park) now runs on vpa instead of vdd, so no gate rises above the bridge supply, and the park NMOS is as wide as the main NMOS, so a parked output stays closer to ground. Stress at tt 1.39 to 1.40 V and at ff_cold 1.43 V (stress bench, schematic). The dip itself only moved from -0.23 to -0.22 V, so the remaining excess is the dip. These figures were later found to be flattered by attempt 3's fault.
3. The park pre-buffer was sized up (fanout 4 into the park gate driver), because the wider park NMOS turned off late and fought the first half-cycle after an un-park, which the function bench counted as runts at ss_cold and ss_hot. With the park off in time, the un-park dip is no longer damped, and stress reads 1.42 to 1.45 V at tt, ss_hot and ff_cold and 1.50 V at ss_cold, where the dip reaches -0.40 V because the slow PMOS takes longer to take over (CI run of commit e54e905, schematic). A copy with the original 56 um park segment and its original drivers read the same within 10 mV at every corner (stress bench, schematic, run outside the repository), so the park width is not the lever. Removing a 10 fF wire estimate that had been counted twice on each gate's NAND outputs then moved stress to 1.41 to 1.46 V at tt, ss_hot and ff_cold and 1.48 V at ss_cold (CI run of commit 4406856, schematic).

These attempts worked on the coupling, which turned out not to be the cause. The next entry finds the cause and records the attempts that fixed the rows.

**A parked primary's current sets the un-park edge.** The dip above comes from the current that a parked primary carries, not from gate-drain coupling. With the first balun a parked primary carried about 45 mA leading the carrier by about 90 deg, so a way un-parked while 35 mA flowed out of its rising output, its bridge NMOS conducted in reverse until the PMOS took over, and the output fell to -0.25 V at tt. The stress bench now saves the primary currents and prints each way's current at its un-park edge, the largest excursion of any output past its rails, and the last driver stage's peak. It also steps rst_n low at four carrier phases at l = 18, which made the run 87.3 ns instead of 72 ns. Unless stated otherwise, every figure below comes from the schematic with the working tree of 2026-12-20 and 2026-12-21, run as `signoff sim` at tt into a folder under build/work/network/ named in brackets. Runs up to r3 carry the 0.8 ohm wiring estimate of each way's loop, later runs under build/work/network/ the 0.91 ohm that layout/wiring.py calculated for the first drawing of the stage, and the runs under build/work/integ/ the 0.795 ohm of the final drawing with the metals' temperature coefficient (0.96 ohm at 85 C). Stress figures are vpeak_l18_v and vpeak_l14_v, and excursions are below vss and above vpa.

benches/balun_design.py shows why no network meets the whole rule. By superposition a parked way's current is the full-scale current less the current of the same way alone. Tuning the primaries at or just past resonance turns the parked current against the carrier, so a way un-parks near one of its zeros, but a lone way then sees 10 to 12 ohm and carries about twice its full-scale current. Tuning below resonance keeps the lone way's load near the full-scale one and the transfer straight, but the parked current then leads the carrier and the un-park edge runs against it. The model's loop resistance had to be fitted to the fullscale bench (5.5 ohm at tt and 8.2 ohm at ss_hot for the final bridge), because the static on-resistance alone read 0.3 to 0.6 dB too much power at ss_hot. A parked output's NMOS lets go about 25 ps before the output moves, so the model reads the parked current that much before the edge, and it then matched the printed un-park currents within about 5 mA.

1. Primaries at or just past resonance, as the architecture proposed. The architecture's own example (2.0 nH, 3.0 pF, n = 0.70, 32 ohm) read 1.404 and 1.412 V with 222 and 123 mV of excursion [r1_stress_C_tt]. Five networks of 2.6 to 3.5 nH read 1.30 to 1.35 V once the park release was delayed (attempt 3), with un-park currents from -15% to +22% of the way's peak and 79 to 107 mV below vss [r2_stress_B_pk_tt, r2_stress_N1_pk_tt, r2_stress_N4_pk_tt, r3_stress_N8_pk_tt, r3_stress_N10_pk_tt]. The level sweep failed on every one: 0.897 LSB with the 232 um park segment [r3_sweep_N8_pk_tt], 0.679 with 56 um [r4_sweep_N8_pk4_tt] and 0.570 to 0.783 with 14 um [r4_sweep_N8_pk1_tt, r5_sweep_X1_pk1_tt, r5_sweep_X2_pk1_tt, r6_sweep_R1_pk1_tt, r6_sweep_R2_pk1_tt]. A fit of each slot's bridge voltage against its primary current in the l = 6, 12 and 18 frames gave an active source resistance of 7.1 to 7.6 ohm against 5.3 ohm parked [r5_sweepx_N8_pk1_tt], and a lone way draws 80 to 97 mA with its current leading its voltage by 15 to 21 deg. No park width can raise the parked resistance above that of the main NMOS alone.
2. Below resonance with a lower load impedance, about 19 + j9 ohm at the primary (2.25 nH, n = 0.675, 30% and 40% of the reactances cancelled). The parked current fell to about 35 mA in the model and the un-park current to +13 to +20 mA. Stress read 1.309 and 1.326 V [r6_stress_F1_pk_tt], the sweep 0.324 LSB [r6_sweep_F1_pk_tt], and full scale 16.534 dBm at ss_hot [r7_full_F1_pk_ss_hot] with 231.2 mW at tt [r7_full_F1_pk_tt], which left no margin at ss_hot.
3. Park release delayed by a 2 um pre-buffer PMOS, so the park segment let go with the main gate instead of 100 ps before it. This held the un-park dip of attempt 4 to 77 mV at tt [r9_stress_W1_w12_tt], but the late park fought the first half-cycle after each un-park at the slow corners, and the function bench counted 8 cycle errors at tt and 28 at ss_hot [r10_function_W1_w12_tt, r11_function_W1_w12_ss_hot]. A 3.5 um pre-buffer PMOS, tried together with smaller enable-gated devices in the segment NAND gates, gave 16 at ss_hot [r14_function_W1_w12e_ss_hot], and those smaller devices alone left the 8 errors of the 8 um pre-buffer [r14_function_W1_w12f_ss_hot]. The pre-buffer stays at 8 um.
4. The bridge, trim and park segments and their last driver stages 20% wider, with the network of the balun (2.5 nH, n = 0.6, 35% and 40% of the reactances cancelled). Its figures are in the table below.
5. The first balun on the wider bridge read 1.417 and 1.424 V at tt and 1.413 V at ff_cold, with 244 mV below vss [r15_stress_first_w12s_tt, r15_stress_first_w12s_ff_cold], so the bridge alone is not enough. A network between the two (2.75 nH, n = 0.5, 50% and 50%) read 1.365 V [r16_stress_H_w12s_tt].

| bench, figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| stress, vpeak_l18_v | 1.3376 | 1.3629 | 1.3448 | 1.2976 |
| stress, vpeak_l14_v | 1.3397 | 1.3669 | 1.3459 | 1.2983 |
| stress, vpeak_unpark_v | 1.2669 | 1.2537 | 1.2937 | 1.2041 |
| stress, un-park current against the edge, share of peak | 0.20 to 0.22 | 0.26 to 0.27 | 0.18 to 0.21 | 0.28 to 0.29 |
| stress, excursion below vss and above vpa (mV) | 140, 99 | 278, 204 | 139, 76 | 210, 157 |
| stress, last driver stage peak (V) | 1.450 | 1.375 | 1.464 | 1.337 |
| fullscale, pout_dbm | 18.436 | 17.136 | 18.704 | 16.869 |
| fullscale, pae_pct | 28.88 | 28.13 | 28.01 | 26.86 |
| fullscale, ptotal_mw | 241.43 | 183.78 | 264.83 | 180.97 |
| function, cycle_errors | 0 | 8 | 0 | 8 |
| sweep, level_error_lsb | 0.2414 | | | |

The runs are build/work/network/final_BENCH_CORNER (full for fullscale). The stress rows now hold at every corner, but the rule does not: the outputs pass their rails by up to 278 mV at ss_cold, where the slow PMOS takes longest to take over an un-park edge that runs against 26% of the peak current. At ss_cold and ss_hot the function bench counts one runt in the first N half-cycle after four un-parks: that half-cycle peaks at 87 to 88% of vpa against the bench's 90%, because it carries about 40% more than the steady current while the trim enables from the gate, which rise over about 450 ps at ss_hot, keep the trim segments off until the second cycle. The first balun's worst pulse there reads 90.2% [r12_function_base_ss_hot]. `make trim-table` rewrote model/trim_table.csv (way 0 range 4.38%, 6.9% before) and counted 9 step errors, 7 of them the change against the old table. A second run counted the other 2: ways 1 and 2 read a 2.78% range against 4.38% on way 0, because their code-0 reading at 35.75 ns comes while a lone way's output is still rising by about 3% over several nanoseconds (build/signoff/triad.sim.trimtable).

Three more attempts followed on the function misses, and the last of them is the design now. The runs are in build/work/integ/, named in brackets, with the working tree of 2026-12-21.

6. The gate now enables the trim segments from the PWM bit, a slot before an un-park, instead of from enP and enN, so the segments drive the first cycle, and it releases the N-side park with enP instead of enN, because the park gate took about 250 ps to fall at ss_hot and still stood at 0.35 V at the first N edge. On attempt 4's network and the schematic, function counted 8 at ss_hot and 6 at ss_cold [fn_both_ss_hot, fn_both_ss_cold]: the first N half-cycle after an un-park peaked at 0.975 to 0.988 V against the 0.99 V counted as whole. The enabled trim NMOS also holds a parked output at the un-park edge.
7. The same design with the extracted stage: stress 1.204 and 1.190 V at ss_cold and 1.304 and 1.308 V at ff_cold, with every excursion within 100 mV (63 and 72 mV, 83 and 77 mV) [ext_stress_ss_cold, ext_stress_ff_cold], full scale 16.81 dBm at ss_hot and 243.3 mW at tt [ext_fullscale_ss_hot, ext_fullscale_tt], but 12 cycle errors at ss_hot [ext_function_ss_hot], where the first P and N half-cycles after an un-park peaked at 0.973 to 0.99 V.
8. The first balun with the wider bridge, the gate of attempt 6 and the extracted stage. Stress reads 1.295 and 1.320 V at tt, 1.213 and 1.244 V at ss_cold, 1.319 and 1.351 V at ff_cold and 1.193 and 1.213 V at ss_hot, function 0 cycle errors at every corner, the sweep 0.159 LSB, and full scale 18.05 dBm and 232.8 mW at tt and 16.51 dBm at ss_hot [first_BENCH_CORNER]. The rule is still missed: a way un-parks against 44 to 67% of its peak current, and the outputs pass their rails by 79 to 140 mV below vss and 124 to 166 mV above vpa, but every device-voltage row holds with at least 49 mV to spare. This is the design now. benches/balun_design.py prints this balun against each term of the rule.

The trim-table bench then found that a way needs about 9 ns from its start to settle, because the vpa decoupling and the output network ring and drift, and about 6 ns after a change of way. Its code-0 readings came too early, which counted a step of +0.10% against a mean of +0.46% on way 0, so the bench now reads way 0 from 18 ns and the other ways 10 ns after their change. The production trim was left reading each way 3 ns after its first edge, which the next entry found wrong.

**The trim procedure trimmed the output network's ringing.** The production trim read each way 3 ns after its first edge in test mode, before the way had settled. In the CI run of commit 45ef5da every one of the ten mismatch samples chose codes 4, 5 and 3, with 0.96 to 1.42% of spread before trim, so the codes followed the schedule and not the mismatch. The trim-table bench of the same run, which reads later, gives code-0 readings of the three ways within 0.06% of each other. Sample 1 of that run, read on the trim-table bench's schedule (way 0 at 18.9 ns, each later way 10.75 ns after its test_way change, four cycles each; build/work/trimfix, default solver, 2026-12-21), reads 605.99, 606.43 and 606.32 mV at code 4, a spread of 0.07%, which keeps code 4 on every way. With the codes 4, 5 and 3 that the old schedule chose it reads 605.99, 608.29 and 601.51 mV, a spread of 1.13%: the old procedure made the spread worse, and the row trim_spread_after passed only because it was read with the same early schedule. The pass now reads on the trim-table bench's schedule (46.8 ns a pass instead of 28 ns). Readings taken 3 ns earlier differ from these by at most 0.11%. On the same sample, code 5 raised way 1 by 0.31% and code 3 lowered way 2 by 0.79%, against 0.59% and 0.63% on way 0 in the trim table; the trim-table bench checks ways 1 and 2 only at their ends, so this was not followed further.

**Function bench rejected a valid slow run.** The function measurement required the first output half-cycle within one slot of the frame output, but at ss_cold with slot_clk 60 ps early it came 2.011 ns after, which is the normal half slot, one pipeline cycle and a 0.5 ns driver delay. The bound is now one and a half slots, which still rejects outputs a whole slot late, and the run counted 0 cycle errors.

**A pulse too wide at ss_cold over mismatch.** The function bench over five mismatch samples (`make function-mismatch`, extracted stage, 2026-12-21, build/crossings/function_mismatch) counted 2 cycle errors in ss_cold sample 5: a pulse on way 0's N output, 1.15 ns after that way un-parks, lasts 70.16% of the carrier period against the 70% of a whole half-cycle. Without mismatch the widest pulse at ss_cold is 66.18%, and the widest pulses follow un-parks, where the primary currents are largest and the slow bridge lets them slow the falling edges. ff_cold reads 54 to 55% in every sample. Not fixed; the miss stands in signoff/pending, and doc/function_mismatch.md gives every sample's margins.

**Whole-circuit runs slower than budgeted.** The extracted stage costs no more per nanosecond than its schematic (49 and 48 s of ngspice for the first 6 ns of the full-scale deck at tt), but the whole circuit now costs about 8 to 10 CPU-seconds per simulated nanosecond against 5.4 for commit e54e905, and the CI run of commit 9ba2931 took 2,558 s, over the 40 minutes allowed. Most of the rise is in the trim bench: its readings came before the ways had settled (next entry), so every sample moved its codes and ran its second pass. KLU, which ngspice 45 has but does not use by default, gave the same full-scale figures at tt in about 20% less time on a quiet machine (build/work/speed) and 22% less on the stress deck with six runs side by side (build/work/klufix), and the CI run of commit dc0f72e on the default solver ran each trim sample at 10 to 15 CPU-seconds per nanosecond against 7.8 with KLU. In the CI run of commit 45ef5da the stress bench at tt stopped with "Timestep too small" on vdd at 67.3 ns, where rst_n falls, and the same deck with KLU stopped there again outside CI, while it ran through with rshunt = 1e12 (1 pS from every node to ground), with gmin = 1e-11 or with abstol = 1e-11, each within 0.1 mV of the others on every stress figure (build/work/klufix). The benches use KLU with rshunt = 1e12, the only one of the three that leaves every tolerance as it was. CI now runs the output stage's sign-off beside the whole-circuit one, where it fills cores that the whole-circuit run leaves idle, and judges the planted circuit fault on a row at tt alone (function_typical), because the fault's run of all four corners took 470 s while it shows at tt. The cause of the higher cost per nanosecond since e54e905 was not traced.

**The die rang against the board at 14 GHz.** The first package model put each output pad's 0.2 pF to the board's ground. With the die joined to the board only through the 0.25 nH supply feeds, those pads and the feeds formed a resonance near 14 GHz, and at ff_cold and tt the die's rails rang by up to 0.5 V against the board ground. The bench's ground-referenced sources then stressed the gates and the encoder's buffers (stress bench at ff_cold, outstage worktree) and both clocks stretched after every un-park. A pad's capacitance is to the die's own substrate, so it now returns to vss.

**Full scale at ss_hot lost 0.43 dB to the package.** Without the pads the package cost 0.10 dB (16.41 against 16.51 dBm at ss_hot), with them 0.43 dB (16.09 dBm), with the primary capacitors retuned to cancel the bond wires (fullscale bench, build/work/nopkg_ss_hot, nopad_ss_hot and pkg_full_ss_hot). Cancelling 60% of winding and pins together (5.276 pF a lead) read 15.96 dBm and 4.0 pF read 16.06 dBm.

**Model phase read from the bridge terminals.** Taking each way's phase with two and three ways driving from its bridge voltage turned the sources by 14 to 15 degrees at l = 18 and left the model 9.7 degrees behind the transistors at tt, because the terminal voltage carries the drop of the larger primary current across the bridge (model bench, build/work/model_tt1). The source is now the bridge voltage plus the primary current through the way's loop resistance, and the phase error at tt fell to 1.75 degrees (build/work/model_tt2).

**Output devices past 1.4 V with slow transistors and vpa at 1.2 V.** The four sign-off corners pair slow transistors only with vpa at 1.1 V, and the stress measurement counted as un-park only the first cycle after every way was parked. With the stress bench run at ss_cold and ss_hot with vpa at 1.2 V (rows vpeak_*_slow_vpa_high) and each way's first cycle after its own park counted as un-park, the circuit of commit ffe54b9 read 1.450 V at the cold end and 1.411 V at the hot end, with 12 and 8 output devices over 1.4 V (`signoff sim`, build/work/base_ss_cold and base_ss_hot, 2026-12-22). A way that un-parks inside l = 14, or at the step from l = 14 to 18, does so while its primary carries 72 to 78% of its peak current out of the rising output. The bridge NMOS, whose gate is already falling, carries that current in reverse until the PMOS takes over, and the output falls 0.25 V below the way's ground; a disabled trim PMOS, gate at vpa, and the bridge PMOS, source at vpa, see vpa plus that dip. Each attempt below is a copy of the tree with the gate netlist edited, run at ss_cold with vpa at 1.2 V unless stated:

1. Every trim segment of a parked way enabled on both outputs until enN rises in its first cycle, so that the NOR-driven trim NMOS, whose gates fall about 100 ps after the bridge gate, carry the un-park current beside the bridge NMOS, and no disabled trim PMOS holds its gate at vpa: 1.4014 V, and 1.3681 V at the hot end. The function bench at ss_hot then counted a runt in way 0's first N half-cycle (peak 89.82% of vpa, 2 cycle errors), because the N output's extra segments let go while that half-cycle ran.
2. Only the P output's segments enabled so, the N output's enabled from the PWM bit as before: 1.4008 V, and 0 cycle errors at ss_hot and ss_cold. A last predriver stage a third wider (270 to 360 um) on attempt 1 gained 5 mV and was not kept.
3. Attempt 2 with the P output's 20 um park segment released by enN instead of enP, so that it is still on, gate at vpa, through the un-park edge and lets go in the first P half-cycle: 1.3789 V, 1.3503 V at the hot end, no output device over 1.4 V, and 0 cycle errors at ss_hot and ss_cold. Two side effects were mended. The park inverter's output also fed four stack holds, which then lost their complement of enP, and at ff_cold a keeper stack node rose to 1.52 V with 99 gate devices over 1.4 V; the holds now take enp_b from an inverter of their own. The segment NOR gates on the latch node nlatch_b slowed enN's fall at a reset, so that the N park NOR floated and the predriver's park inverter saw 1.425 V (18 predriver devices over 1.4 V against 12); the NOR gates now take enn_b from an inverter of their own. With both, ff_cold reads 85 of 411 gate devices over 1.4 V at 1.486 V and 12 predriver devices at 1.405 V, against 87 of 399 and 12 on commit ffe54b9 (build/work/s_ff_cold in each copy), and the function bench at ss_hot reads 0 cycle errors with the lowest peak at 90.57% of vpa, against 90.54%. KLU stopped the stress bench at tt with "Timestep too small" at 70.98 ns on attempt 3; 10 pS from every node (rshunt = 1e11) in that deck lets it run, and the SPARSE solver gave the same figures to 0.1 mV.

Parked, the way now holds its P output with every trim NMOS as well, so its parked loop resistance is below its active one; the model bench measures both. The figures of the design are in the datasheet and the crossings record.

## Encoder and flow

**Setup missed at the slow corner.** The first encoder passed its testbenches, but routed by the stock flow it missed setup by 0.77 ns at the slow corner with the 5% derate. Its slot-0 path ran from the code pins through the division of the level into way counts. Each way now compares the code with a fixed threshold once a slot, and a shift register plays out slots 1 to 5, so slot 0 is a few gates deep. Setup slack was then 0.06 ns at the slow corner without output buffers. The routed encoder now ends in the buffers that the benches drive the gates with, its output flops take their clock from the tree's root, and the slot_clk group's setup slack is 0.037 ns at the slow corner with slot_clk 52% high.

**ORFS stopped at the floorplan under a parallel make.** With `make -j4 all` in CI, the flow's own make inherited the outer make's jobserver flags and stopped with "No rule to make target 2_1_floorplan.sdc". `flow/run.sh` now clears MAKEFLAGS before it calls the flow.

**Repair timing stopped after the clock inverters moved.** Moving the output flops' clock inverters to the slot_clk root left their nets without parasitic estimates, and repair timing stopped with EST-0104. The post-CTS script estimates parasitics from placement before it repairs.

**Every corner report named the typical corner.** The SDC's loop variable overwrote the report script's corner variable. The table is now read inside a procedure.

**A path group reported another group's slack.** The group name was passed split into two words. It is passed as a list.

**The retime flop's hold read wrong on the gate alone.** Its bench left clk_n as a floating node named {vdd}, and the glitch window started inside the output's own edge. clk_n is tied to vdd and the window starts at three times the reference delay.

**The report crashed on a design with no clocked paths.** It now prints "none", which the flow bench rejects.

**The co-simulated encoder never cleared with rst_n low from time zero.** With no falling edge on rst_n the co-simulated registers stayed unknown. The wrapper gives a 1 ps power-on reset pulse.

## Model

**Levels read in their first frame came out low.** The model bench first read each of l = 6, 12 and 18 within the frame that started it. The output network was still ringing, and the readings came out 1 to 2% low at tt. A reading over a single slot also hid the loss at each slot change, which the model leaves out. Each level is now held for two frames and read over six slots from 8 ns after its first frame.

**A way wired the other way round would have stopped the trim bench.** The DC run that gives the model its loop resistances read signed voltages, so with one way's outputs swapped (the planted fault) the resistance it works out for that way comes out negative and the bench stops, which is no catch. This was found by reading the code before the fault was first run. It now reads magnitudes, and the way-alone phasors carry the polarity, so that fault shows as a way in opposite phase and a level error of 4.07 LSB at tt (trim bench, transistors, signoff sim at tt in a patched copy).

## Continuous integration

**CI over 40 minutes with the model bench.** The CI run of commit f281363, the first with the model bench at every corner, took 2,913 s. signoff starts one simulation per core in the order of the rows, so the single 115.5 ns code sweep started 23 minutes in and ran alone for its last 10 minutes, and the trim table and a nominal trim run for the planted fault came after it. The sweep now runs as three transients side by side, each led in by the code before its first swept code, and reads the same figure within 0.0003 LSB (0.1583 against 0.1586 LSB at tt). The trim table runs as two transients, a second trim pass reads only the ways whose code moved, the model bench reads l = 18 over one slot, and the planted fault of the model's figure is judged on two mismatch samples that the main run already simulates. The CI run of commit 444fbdf took 2,299 s.


**CI over the CPU budget of the repairs.** The repairs were to end within 9,000 CPU-seconds and 25 minutes on 8 cores. The CI run of commit 22748a8 took 3,020 s. The cost per simulated nanosecond was traced with ngspice's rusage on the full-scale deck at tt (build/work/cost, 2026-12-21). The deck of commit e54e905, run unchanged, now takes 234 CPU-seconds for the same 17,629 Newton iterations that took 131 s when the README of that commit was written, so most of the rise from 5.4 to about 9 CPU-seconds per nanosecond is the machine, not the circuit. The present circuit takes 13% more iterations (19,876), 15% more accepted and 37% more rejected time points than that deck, at about the same load time per iteration. The first 12 ns of the deck took 136 CPU-seconds alone and 118 s beside seven other runs, so the other runs of a CI job do not explain it either. Three levers were tried, each against the architecture's tolerances (0.02 dB, 5 mV, 0.01 LSB, 0.02 points of spread):

1. A 50 ps step limit gave 3% more iterations and no gain. Looser reltol or xtrtol were not kept, because a tighter xtrtol showed the phase at full scale still moving by 2.2 degrees.
2. Trapezoidal integration instead of gear took 32% fewer iterations and 22% less CPU time on the full-scale deck at tt, but it moved the code sweep's level error at tt from 0.0244 to 0.0352 LSB and its fundamental at l = 18 by 0.26% (0.022 dB), and the stress figures at ff_cold by 5.3 mV (vpeak_l18, 1.3669 against 1.3616 V) and 8.0 mV (vpeak_l14), all over the tolerances (build/work/gear_sweep and build/work/stress_all in main, build/work/trap_sweep and trap_stress in a copy with only the method changed). Gear stays.
3. More damping of the supply network (the vpa bulk capacitor's series resistance from 0.25 to 0.4 ohm) shortened the settling after a way's start, to 0.02%, by only about 1 ns, and deepened the first droop (build/work/settle), so it was not kept.

Block benches for figures that need only a block were not built in this issue. The miss stands in signoff/pending with the CI run's times.

# Design failures

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations unless stated.

## Squarer

**Clocks never settled at ss_cold.** A first inverter of 3/6.6 um drove a second stage 2.7 times its input width and had a gain of about 1 at 2 GHz, so the duty stayed at 57%. The first stage was widened to 6/13.2 um (fanout 1.3 into the second stage) and the coupling capacitor raised to 386 fF.

**Duty skewed by trip-point mismatch.** The first two stages used different finger widths, so their trip points differed by 45 mV at ss_cold. Both stages now use the same finger width.

**Skew of -5.4 ps at tt.** A P/N ratio of 2.5 in every stage made clk_p and clk_n cross unevenly. The ratio is 2.2 and the output PMOS is 44 um.

**Optimistic phase margin.** A two-node ratio method read 91 deg where the loop has 82 deg. The stability bench now uses Middlebrook's double injection in its Norton form, which agreed with a series-source reference to 0.1 deg.

**Start-up edges paired wrongly.** The 20-80% edge measure searched both crossings from the same time and paired unrelated edges. The 80% crossing is now searched from the 20% one.

## Gate and predriver

**P latch metastable at ss_cold.** A 0.8 um latch NAND drove the heavily loaded enP, which then took over 500 ps to settle, and ap produced runt pulses. The latch now uses a larger clocked-inverter input with a PMOS clear on its inverted node.

**Retime output 250 ps after clk_p failed at ss_cold.** The delay chain, the flop and the P latch all slow down about 1.7 times at ss_cold while the carrier half-period stays 250 ps, so the bit reached the P latch about 445 ps after clk_p and missed the closing edge (37 cycle errors). The chain is tuned so that the retime output moves about 155 ps after clk_p at tt, 260 to 275 ps at ss_cold and about 105 ps at ff_cold, and the flop's rise and fall were evened to within 6 ps.

**RC delay stage dropped.** An rppd and cmim delay was tried to reduce the corner spread of the retime delay, but the inverter that senses the slow ramp slowed 2.2 times at ss_cold, so the spread grew.

## Output stage

**Crowbar between main and segment devices.** With the last driver stage sped up and the segment NAND and NOR drivers left as they were, the main and segment devices conducted against each other, and the unloaded vpa power rose from 11.6 to 19.5 mW. The segment drivers are now scaled with the last stage.

**Bridge gate edges slow at ss_hot.** A fanout-4 last stage gave 104 and 120 ps edges at ss_hot and 16.11 dBm. A fanout-2 last stage gives 71 and 77 ps and 16.43 dBm, which is most of the gain for its power. The 50 ps target is still missed at ss_hot, and the predriver must drive about 850 um of gate on each d input.

**Timestep too small on the supplies in the stage bench.** The stage bench stopped on the supply nodes at carrier edges. Placing the package resistance before its inductance and setting abstol = 1e-9 and vntol = 1e-5 cured it there without moving the tt figures.

## Whole circuit

**Singular matrix in the balun.** The series tuning capacitors left the primary loops and the secondary chain without a DC path, so the operating point failed. Each series capacitor has a 100 kohm bleed resistor across it, which changes its Q by less than 1%.

**Standard cells defined twice.** The kit's standard-cell library was included in every deck while the sign-off tool already adds the cells that a deck uses. The library include was removed.

**Encoder never reset.** The encoder's asynchronous reset acts on a falling edge of rst_n, and rst_n started low with no edge, so the registers stayed unknown and the ways never ran. The bench slot clock now starts high, so its first falling edge arrives while rst_n is still low and the co-simulated registers are cleared as in silicon.

**Encoder outputs one slot_clk period late in co-simulation.** The co-simulated encoder's registered outputs reached the gates at the slot_clk falling edge after the one that launched them. The cause is two delays of 1 ns that ngspice gives by default and that `spice/triad.spice` does not set: the adc_bridge's rise_delay and fall_delay, which hold slot_clk and every other input back by 1 ns before Icarus sees them, and the d_cosim model's delay parameter, which schedules every output 1 ns after the event that made it. Together they make 2 ns, one slot_clk period. The deck `tests/cases/cosim_delay.cir`, a falling-edge flop (`tests/cases/cosim_flop.sv`) through the same bridges and written after ngspice's own Icarus examples, reads 2.025 ns from the falling clock to the output with the defaults and 0.027 ns with both delays at 1 ps (ngspice 45, `tests/test_cosim_delay.py`, run in `make test`). This is ngspice's documented behaviour, not an ngspice fault. In the benches each PWM bit therefore changes at a slot_clk falling edge, half a period from the retime flop's capturing edge, and the latency from code to output is one slot_clk period longer than the real encoder's, whose clock-to-output is 0.13 to 0.45 ns. The co-simulation thus gives the retime flop more setup time than the real encoder will, so the encoder-to-retime margin must be shown with the encoder's routed netlist. The delays are left as they are for now, because the stress, function and trim benches place their code and reset steps against this latency.

**Double clock edges in the encoder.** An adc_bridge with separate low and high thresholds passes an unknown state between them, and Icarus counts 1 to X and X to 0 as two falling edges. Both thresholds are set to half the supply.

**Whole-circuit transient far over its CPU budget.** The first full-scale run took 36 CPU-seconds per simulated nanosecond, against a budget of 7. ngspice lowers trtol to 1 when XSPICE devices are present, and the deck forced a 1 ps step. The decks set xtrtol = 7 and a 10 ps print step, which let the time step follow the truncation error.

**Level transfer bowed by the bench balun.** The first balun tuned each primary with a series capacitor to near resonance, so a parked way's primary formed a low-impedance loop that loaded the shared secondary. A way alone then saw about 12 ohm instead of more than the 30 ohm of full scale, its current doubled, and the output depended strongly on the difference between a way's active and parked resistance. The sweep at tt read 0.54 LSB at l = 6, and a trim unit moved a lone way by 3% instead of 0.3%. The balun now cancels only 60% of each winding's reactance, chosen by benches/balun_design.py so that a 2 ohm difference between active and parked resistance moves the transfer by less than 1%.

**Output nodes dip below ground when a way un-parks.** A parked way carries the loop current through its NMOS devices, so its outputs sit up to about 0.1 V away from ground. When it un-parks, the falling bridge gate couples through the gate-drain capacitance into the output before the PMOS takes over, and the output dips to about -0.23 V for some 20 ps. A disabled trim PMOS then sees its high gate against that dip, and the bridge PMOS sees vpa across it. The stress rows read 1.46 V at tt and 1.54 V at ff_cold (stress bench, schematic, first balun). The device-voltage budget had allowed 30 mV for this term. Attempts so far:

1. The balun retune above. Stress at tt 1.45 to 1.46 V and at ff_cold 1.54 V (stress bench, schematic).
2. Every last driver stage that sets an output device's gate (bridge, trim NAND and NOR, park) now runs on vpa instead of vdd, so no gate rises above the bridge supply, and the park NMOS is as wide as the main NMOS, so a parked output stays closer to ground. Stress at tt 1.39 to 1.40 V and at ff_cold 1.43 V (stress bench, schematic). The dip itself only moved from -0.23 to -0.22 V, so the remaining excess is the dip. These figures were later found to be flattered by attempt 3's fault.
3. The park pre-buffer was sized up (fanout 4 into the park gate driver), because the wider park NMOS turned off late and fought the first half-cycle after an un-park, which the function bench counted as runts at ss_cold and ss_hot. With the park off in time, the un-park dip is no longer damped, and stress reads 1.42 to 1.45 V at tt, ss_hot and ff_cold and 1.50 V at ss_cold, where the dip reaches -0.40 V because the slow PMOS takes longer to take over (CI run of commit e54e905, schematic). A copy with the original 56 um park segment and its original drivers read the same within 10 mV at every corner (stress bench, schematic, run outside the repository), so the park width is not the lever. Removing a 10 fF wire estimate that had been counted twice on each gate's NAND outputs then moved stress to 1.41 to 1.46 V at tt, ss_hot and ff_cold and 1.48 V at ss_cold (CI run of commit 4406856, schematic).

Not fixed yet, and the rows stay on the pending list. What is left to try is a small capacitance on each output node against the coupled charge, at about 1.4 mW a node, or a bridge PMOS that takes over sooner at the slow corners.

**Function bench rejected a valid slow run.** The function measurement required the first output half-cycle within one slot of the frame output, but at ss_cold with slot_clk 60 ps early it came 2.011 ns after, which is the normal half slot, one pipeline cycle and a 0.5 ns driver delay. The bound is now one and a half slots, which still rejects outputs a whole slot late, and the run counted 0 cycle errors.

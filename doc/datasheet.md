# Triad datasheet

Triad is a digital power amplifier for a 2.0 GHz transmitter on IHP SG13G2, delivered as a hard macro. Three voltage-mode class-D ways drive three primaries of an off-chip balun whose secondaries are in series into a 25 ohm differential load. A 5-bit code l from 0 to 18 sets the output amplitude. The encoder inside the macro spreads each code over a frame of six slots of four carrier cycles, so the 19 levels come from three ways. Each way has a 3-bit amplitude trim, and the production procedure that sets it ships with the macro (`model/trim.py`).

You supply the differential carrier, a 500 MHz slot clock aligned with it, the code, and the two supplies. Full scale is 16.5 dBm or more at every corner into 25 ohm, at a PAE of 25.2% or more.

Every figure below names the run that made it and whether it comes from the transistors or from the model. "Transistors" means the whole circuit in ngspice with the output stage as its extracted layout (capacitance from Magic and the path resistance calculated from the drawn geometry) and the squarer, gates, predrivers, decoupling and the kit's buffers as schematics with estimated wire loads. Those blocks are not drawn yet. Unless a figure says otherwise it comes from the CI run of commit 9997940 (`bash .ci/run` on a clean clone, 2026-12-24).

## Pins

| pin | direction | function |
|---|---|---|
| rf_p, rf_n | input | 2.0 GHz carrier, differential sine, AC-coupled inside |
| slot_clk | input | 500 MHz slot clock, rising edges aligned with the rising carrier edges at the pins |
| rst_n | input | reset, active low, parks every way asynchronously, with or without clocks |
| code[4:0] | input | level l, 0 to 18 (codes 19 to 31 give 18) |
| test_en | input | test mode: way test_way at full duty, the other two parked |
| test_way[1:0] | input | way under test, 0 to 2 (3 parks every way) |
| trim0[2:0], trim1[2:0], trim2[2:0] | input | static trim code of each way, 4 by default |
| frame | output | high during slot 0 of every frame |
| out0_p/n, out1_p/n, out2_p/n | output | bridge outputs to the three balun primaries |
| vpa | supply | PA supply of the output stage, 1.1 to 1.2 V |
| vdd | supply | 1.2 V +-10% for the squarer, gates, predrivers and encoder |
| vss | supply | common ground |

## Operating conditions

| condition | range |
|---|---|
| vpa | 1.1 to 1.2 V |
| vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| carrier | 2.0 GHz sine, 0.6 V peak-to-peak on each side from 50 ohm |
| slot_clk | 500 MHz from 200 ohm with 50 ps edges, rising with the carrier |
| supply feeds | each of vdd, vpa and vss through 0.25 nH and 0.05 ohm of package (the benches' feed) |

The sign-off corners are tt (vdd 1.2 V, vpa 1.2 V, 27 C), ss_hot (1.08 V, 1.1 V, 85 C, worst-case passives), ss_cold (1.08 V, 1.1 V, -40 C, worst-case passives) and ff_cold (1.32 V, 1.2 V, -40 C, best-case passives). CI also runs the stress bench with slow transistors and vpa at 1.2 V at both ends of temperature (see Device voltage). The other crossings of these ranges were run outside CI (doc/crossings.md).

## Application circuit

Each way's outputs reach the board through the package and drive one primary of a 1:0.55 transformer. The secondaries are in series into the load, 12.5 ohm from each side to ground. These are the values of `benches/package.spice` and `benches/balun.spice`, which every bench and the model use.

| part, each output pin | value |
|---|---|
| pad | 0.2 pF to the die's ground (vss) |
| bond wire | 0.5 nH with 0.1 ohm |

| part, each way | value |
|---|---|
| series capacitor in each primary lead | 4.523 pF with 0.352 ohm (Q = 50), two per way |
| primary winding | 3.0 nH with 3.77 ohm (Q = 10 at 2.0 GHz) |
| secondary winding | 0.9075 nH with 1.140 ohm (Q = 10) |
| coupling | k = 0.8 |
| secondary series capacitor | 11.63 pF with 0.137 ohm (Q = 50) |
| load | 25 ohm differential across the chain of three secondaries |

The two primary capacitors of a way cancel the reactance of both bond wires and 60% of the primary winding's, so the bridge sees the same loop as it would with no package. The secondary capacitor cancels 60% of the secondary winding's reactance. Each series capacitor has 100 kohm across it, which gives the loops a DC path and changes its Q by less than 1%.

To retune for your own package, keep that rule. With a bond wire of L_pin on each output pin and a primary of L_1, each of the two primary capacitors is

C_lead = 2 / (omega^2 (0.6 L_1 + 2 L_pin)), with omega = 2 pi 2.0 GHz,

which gives 4.523 pF for 0.5 nH pins and 7.036 pF for none. `benches/balun_design.py` computes the network's figures for a candidate (its constants PIN_HENRY and PIN_OHM hold the package). The pad capacitance is not tuned out. It is charged by the bridge at every edge, and the full-scale figures below include it.

With this network a parked way's primary carries 61 to 78% of its peak current when the way un-parks inside a code (stress bench, every corner; 73 to 80% with slow transistors and vpa at 1.2 V), which is why the outputs ring past their rails by more than the 100 mV that the architecture aims at (see Limits not met).

## Level code

A frame is six slots of four carrier cycles, 12 ns. The encoder splits l into three streams, with q = l div 3 and r = l mod 3: way 0 is on for q + (r >= 1) slots from slot 0, way 1 for q slots from slot 2, and way 2 for q + (r >= 2) slots from slot 4. A way that is on drives whole carrier cycles, P half first. A way that is off is parked, with both outputs held low.

| l | way 0 slots | way 1 slots | way 2 slots | way 0 pattern | way 1 pattern | way 2 pattern |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 000000 | 000000 | 000000 |
| 1 | 1 | 0 | 0 | 100000 | 000000 | 000000 |
| 2 | 1 | 0 | 1 | 100000 | 000000 | 000010 |
| 3 | 1 | 1 | 1 | 100000 | 001000 | 000010 |
| 4 | 2 | 1 | 1 | 110000 | 001000 | 000010 |
| 5 | 2 | 1 | 2 | 110000 | 001000 | 000011 |
| 6 | 2 | 2 | 2 | 110000 | 001100 | 000011 |
| 7 | 3 | 2 | 2 | 111000 | 001100 | 000011 |
| 8 | 3 | 2 | 3 | 111000 | 001100 | 100011 |
| 9 | 3 | 3 | 3 | 111000 | 001110 | 100011 |
| 10 | 4 | 3 | 3 | 111100 | 001110 | 100011 |
| 11 | 4 | 3 | 4 | 111100 | 001110 | 110011 |
| 12 | 4 | 4 | 4 | 111100 | 001111 | 110011 |
| 13 | 5 | 4 | 4 | 111110 | 001111 | 110011 |
| 14 | 5 | 4 | 5 | 111110 | 001111 | 111011 |
| 15 | 5 | 5 | 5 | 111110 | 101111 | 111011 |
| 16 | 6 | 5 | 5 | 111111 | 101111 | 111011 |
| 17 | 6 | 5 | 6 | 111111 | 101111 | 111111 |
| 18 | 6 | 6 | 6 | 111111 | 111111 | 111111 |

A pattern lists slots 0 to 5 from the left. The same table, with codes 19 to 31 and test mode, is `tests/cases/encoder_slots.csv`, which `python3 -m model.coding table` writes and the encoder's testbench checks against. At l = 6, 12 and 18 exactly one, two and three ways are on in every slot.

The encoder samples the code once a frame, at the slot_clk falling edge that launches slot 0, and launches every slot on a falling edge half a slot ahead of the outputs. Change code, test_en and test_way between 0.3 ns after a slot_clk falling edge and the next rising edge, as the benches do at the rising edge. rst_n parks every way at once, and its release may come at any phase of slot_clk. A two-flop synchroniser passes the release on at the second slot_clk falling edge after it, and the next falling edge launches slot 0 of a whole frame, so the outputs stay low until then.

## Output power and efficiency

Full scale (l = 18) at every corner, transistors (fullscale bench). Total power counts vdd and vpa and the encoder. The encoder runs in co-simulation and draws no current in the bench, so its power at code 18 is added from the routed encoder's power analysis (`make flow`: the routed netlist simulated in Icarus at code 18, then OpenROAD's power report with the typical, slow or fast Liberty of the corner's process).

| corner | output power | PAE | total power | vdd | vpa | encoder |
|---|---|---|---|---|---|---|
| tt | 17.96 dBm | 26.59% | 235.2 mW | 50.1 mW | 183.7 mW | 1.33 mW |
| ss_hot | 16.55 dBm | 25.20% | 179.2 mW | 37.9 mW | 140.2 mW | 1.08 mW |
| ss_cold | 16.87 dBm | 26.64% | 182.7 mW | 38.5 mW | 143.1 mW | 1.08 mW |
| ff_cold | 18.25 dBm | 25.90% | 258.1 mW | 63.5 mW | 192.9 mW | 1.65 mW |

The specification asks for at least 16 dBm and 20% PAE at every corner and at most 250 mW at tt. The 30% PAE stretch goal is not met.

## Transfer

![Transfer](transfer.png)

The transistor code sweep at tt (sweep bench) runs codes 0, 1, 2, 6, 9, 12, 14, 17 and 18 in three transients side by side, each code led in by the one before it in the list. Each code is held for two frames and read over six slots from 8 ns after its first frame reaches the outputs (l = 18 over one slot), once the output network has settled. Its peak level error against the endpoint line is 0.035 LSB, at l = 14 (sweep bench, transistors). The PAE in this table counts vdd and vpa but not the encoder, about 1.3 mW, so at l = 18 it reads a little above the full-scale table.

| l | fundamental | output power | PAE | phase |
|---|---|---|---|---|
| 0 | 0 mV | none | none | |
| 1 | 97.1 mV | -7.25 dBm | 1.0% | 31.8 deg |
| 2 | 195.0 mV | -1.19 dBm | 2.5% | 33.7 deg |
| 6 | 589.3 mV | 8.42 dBm | 8.7% | 35.5 deg |
| 9 | 884.7 mV | 11.95 dBm | 13.6% | 32.7 deg |
| 12 | 1179.3 mV | 14.44 dBm | 18.0% | 31.2 deg |
| 14 | 1370.7 mV | 15.75 dBm | 21.0% | 29.1 deg |
| 17 | 1666.2 mV | 17.44 dBm | 25.5% | 27.2 deg |
| 18 | 1766.7 mV | 17.95 dBm | 27.1% | 26.8 deg |

The phase is the fundamental's phase against the carrier source, so its change over the codes is the AM-PM of the stage. The model (see Model) gives the transfer at every corner and every code. Its peak level error at the default trim code is 0.115 to 0.149 LSB over the four corners, at l = 12. The model takes the droop of the shared supply feed with two and three ways driving (see Model), and it reads a larger level error than the transistors' 0.035 LSB at tt.

![PAE against level](pae_level.png)

## Device voltage

No device may see more than 1.4 V across any pair of its terminals. The stress bench runs a long park, l = 14 for two frames, l = 18, a park of every way and four resets at l = 18 at different carrier phases (transistors). The rows judge the output devices (the largest of Vds, Vgs and Vgd over every device with a terminal on an output) in three stretches of the run: each way's first carrier cycle after its own park, from a quarter period before its P-side bridge gate falls, whether the way un-parks inside a code, after l = 0 or after a reset; and the rest of the l = 18 and of the l = 14 frames. Besides the four corners the bench runs with slow transistors, vdd at 1.08 V, worst-case passives and vpa at 1.2 V, at 85 C and at -40 C.

| corner | l = 18, park steps included | l = 14 | each way's first cycle after its own park |
|---|---|---|---|
| tt | 1.263 V | 1.308 V | 1.333 V |
| ss_hot | 1.155 V | 1.211 V | 1.276 V |
| ss_cold | 1.145 V | 1.198 V | 1.309 V |
| ff_cold | 1.255 V | 1.304 V | 1.331 V |
| ss, 85 C, vpa 1.2 V | 1.256 V | 1.313 V | 1.351 V |
| ss, -40 C, vpa 1.2 V | 1.245 V | 1.297 V | 1.380 V |

The worst edge is a way's un-park inside l = 14, where its bridge NMOS and trim NMOS carry the primary current in reverse until the bridge PMOS takes over, and the output falls up to 0.22 V below the way's ground. A parked way keeps every segment of its P output enabled and its P output's park segment on until its first cycle, so that they share that current.

The bench also judges every device of the macro over the whole run, group by group, and prints the count over 1.4 V and the worst device of each group.

| group | tt | ss_hot | ss_cold | ff_cold | ss, 85 C, vpa 1.2 V | ss, -40 C, vpa 1.2 V |
|---|---|---|---|---|---|---|
| output devices (54) | 0, 1.339 V | 0, 1.283 V | 0, 1.313 V | 0, 1.333 V | 0, 1.358 V | 0, 1.384 V |
| last driver stages (288) | 0, 1.302 V | 0, 1.189 V | 0, 1.212 V | 0, 1.367 V | 0, 1.288 V | 0, 1.296 V |
| predrivers (132) | 0, 1.278 V | 0, 1.159 V | 0, 1.190 V | 12, 1.405 V | 0, 1.160 V | 0, 1.191 V |
| gates (411) | 0, 1.352 V | 0, 1.220 V | 0, 1.229 V | 85, 1.486 V | 0, 1.220 V | 0, 1.236 V |
| squarer (20) | 0, 1.273 V | 0, 1.161 V | 0, 1.192 V | 0, 1.386 V | 0, 1.160 V | 0, 1.194 V |
| decoupling (4) | 0, 1.230 V | 0, 1.127 V | 0, 1.126 V | 0, 1.342 V | 0, 1.230 V | 0, 1.229 V |
| encoder buffers (16) | 0, 1.265 V | 0, 1.158 V | 0, 1.169 V | 0, 1.375 V | 0, 1.157 V | 0, 1.174 V |

Each entry is the count of devices over 1.4 V and the worst device's peak, across any pair of terminals, bulk included. The gates and predrivers miss the rule at ff_cold, where vdd is 1.32 V (see Limits not met). The gates' latch nodes platch_b and nlatch_b rise about 0.15 V above vdd on each carrier rising edge while they are high, and the devices on those nodes and the local clock inverters see up to 1.486 V.

## Reset and start-up

While rst_n is low every way is parked, with both outputs held low, even with no carrier or slot clock. With vdd ramped up and rst_n held low, no bridge output rises above 0.0051 V and the stage draws at most 11.6 uA from vpa, and with the carrier stopped at full duty and rst_n then pulled low, no output stays above 0.042 V and the bridge draws at most 18.1 uA (park benches, transistors, every corner). The squarer reaches full swing with 45 to 55% duty within 9.96 ns of vdd reaching 90% (startup bench at ss_cold with each clock loaded by the clock inputs of three gates and 60 fF, schematic), and its self-bias loop has at least 79.1 degrees of phase margin. Hold rst_n low through that start-up. The first active cycle after a release is whole and starts with the P half.

## Trim

Each way's 3-bit trim code switches three binary-weighted bridge segments while the way is active. While it is parked, every segment of its P output is enabled, so that their NMOS hold that output low beside the bridge NMOS and carry the current of the un-park edge, and the code takes over in the way's first cycle. Code 4 is the default. The table below is each code's fundamental relative to code 4, measured on way 0 at tt on transistors (trim-table bench, `make trim-table`, committed as `model/trim_table.csv`). CI checks on every run that the table still matches the circuit, with ways 1 and 2 at both ends of their range.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| relative fundamental | 0.9696 | 0.9745 | 0.9851 | 0.9887 | 1.0000 | 1.0029 | 1.0094 | 1.0116 |

The range is -3.0% to +1.2% around code 4. The steps are not equal: the largest are 1.14% (code 3 to 4) and 1.09% (code 1 to 2), and the smallest 0.22% (code 6 to 7), so the procedure predicts each code from the table and not from a step size. The way-alone fundamental at code 4 is 594.0 mV.

### Production procedure

The tester sets test_en, reads each way's fundamental at full duty with the other two parked (test_way 0, 1 and 2 in turn, trim code 4), predicts each code's fundamental from the trim table, and sets each way to the code nearest the mean of the three readings. It then reads again each way whose code moved and keeps the first reading of the others. The procedure is `trim_part` in `model/trim.py`, and the trim bench runs it on transistors.

A part is rejected when

- any reading, first or second, lies more than 10% from the expected way-alone fundamental (a dead, shorted or wrongly fed way), or
- the spread that the table predicts for the chosen codes, or the spread of the readings after trim, is over 2% (largest over smallest, less one).

The expected way-alone fundamental is the trim table's reading at code 4 (its column fundamental_v, measured at tt with vpa at 1.2 V). If you test at another supply or temperature, scale it to your conditions before you apply the window. A part whose readings are 1.00, 1.00 and 0.95 is rejected: `trim_part` prints "codes [2, 2, 7] leave a predicted spread of 2.51%, over 2%". A reading that is missing or garbled stops the procedure with an error, which is not a pass.

Over the 10 mismatch samples at tt (trim bench, transistors), the spread of the three ways (largest over smallest, less one) was 0.11 to 0.39% before trim and 0.11 to 0.29% after it. The specification allows 2% after trim. Samples 3, 5 and 8 moved way 0 to code 5 (0.31% to 0.13%, 0.39% to 0.13% and 0.31% to 0.14%), and the other seven kept code 4 on every way. The model's peak level error over l = 0 to 18 after trim, built from each sample's own way-alone readings and resistances, was 0.0040 to 0.0045 LSB against the 0.5 LSB allowed. That model leaves out the droop of the shared supply feed, which only the model bench's level run measures (see Model), and with it the same figure at the default trim reads 0.145 LSB at tt.

### What the tester reads

In test mode the tester reads the fundamental of the load voltage at 2.0 GHz, or the output power, with one way at full duty. Only the ratio of the three readings of a pass is used, so the tester's absolute accuracy does not matter, but its repeatability does: to choose the nearest code, the ratio of two readings must be good to about a third of the smallest trim step, about 0.07% in amplitude (0.006 dB). A reading must begin once the way has settled. After rst_n is released in test mode, the first way has settled at 18.9 ns. After test_way changes, the network rings for several nanoseconds, so a way is read 8.75 ns after the change, as the trim-table bench reads ways 1 and 2. Reading sooner caught the ringing and moved the chosen codes.

### Tester time per part

A part whose codes all stay at 4 needs three reads, and a part needs one more read for each way whose code moved. In the mismatch run three of the ten samples moved one way each, so those took four reads and the others three. The part itself needs 18.9 ns before its first read and 8.75 ns after each later change of test_way, plus the capture, which was 4 carrier cycles (2 ns) in simulation, so a pass of three reads takes 42.8 ns of the part's time and a second read of one way 21.1 ns. A tester's power measurement with 0.006 dB repeatability takes far longer than that, so the tester time per part is the number of reads times the tester's own time per reading, plus setting the nine trim pins once. With t_read for one reading, a part takes 3 t_read, or 4 t_read when one way moves.

## Model

The model (`model/transfer.py`) treats each way as a source phasor behind its loop resistance, its active resistance at its trim code while it drives and its parked resistance while it is parked, on the balun's loop equations at 2.0 GHz, with the package's bond wires in each primary loop. A code's fundamental is the mean of its six slots' load voltages. Each way's source is its way-alone reading divided by the network's transfer in that state. The ways share the supply feed, so a way's source also depends on how many ways drive: with two and three ways driving, the core supply (vpa against vss) droops and each source turns in phase. The model bench reads both from a transistor transient at l = 15, whose slots hold two and three ways, and scales each way's source by the ratio of the core supply to its value alone and turns it by the source's phase against its phase alone. The levels that the model is judged on are not the ones those factors come from. At every corner the model bench takes the way-alone readings from a test-mode transient and the resistances from DC runs of the extracted output stage with the core's wiring, and compares the model with the same transistor transient at l = 6, 12 and 18.

| corner | way source | active resistance | parked resistance | supply, three ways against alone | source phase, three ways | l = 6 | l = 12 | l = 18 | error | phase error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.504 to 1.507 V | 4.67 ohm | 4.01 ohm | -1.3 to -1.4% | -8.7 to -9.8 deg | +0.072 dB | +0.045 dB | -0.061 dB | 0.072 dB | 1.52 deg |
| ss_hot | 1.348 to 1.354 V | 6.48 ohm | 5.46 ohm | -1.3% | -17.5 to -19.0 deg | +0.161 dB | +0.101 dB | -0.044 dB | 0.161 dB | 3.48 deg |
| ss_cold | 1.356 to 1.362 V | 5.28 ohm | 4.43 ohm | -1.1 to -1.2% | -19.5 to -20.8 deg | +0.164 dB | +0.107 dB | -0.015 dB | 0.164 dB | 3.72 deg |
| ff_cold | 1.513 to 1.516 V | 3.72 ohm | 3.52 ohm | -1.2 to -1.3% | -5.4 to -6.2 deg | +0.039 dB | +0.020 dB | -0.041 dB | 0.041 dB | 0.86 deg |

The specification allows 0.5 dB, and the project row model_phase allows 5 degrees of phase error at l = 6, 12 and 18. The model reads up to 0.16 dB high at l = 6 and up to 0.06 dB low at l = 18. Its largest phase error is at l = 6 at every corner. A parked way holds its P output with every trim NMOS as well, so its parked loop resistance is 5 to 16% below its active one.

## Two-tone

A two-tone with its tones 5.21 MHz apart (the frame rate over 16) is encoded with the encoder's own code stream on the model with ideal equal ways: the envelope is quantised to a code once a frame and the carrier phase flips at its zeros, as a polar transmitter would carry it on the carrier input. Over 256 frames (3.07 us, eight envelope periods), 96.8% of the power around the carrier lies within one tone spacing of it (twotone bench, model). The stretch goal is 80%.

![Two-tone spectrum](twotone_spectrum.png)

## Encoder

The encoder (`rtl/encoder.sv`) is placed and routed by the kit's stock OpenROAD flow (`make flow`, `flow/run.sh`) with the 500 MHz slot clock at 52% high, its uncertainty, the slow and fast Liberty corners and a 5% derate. It ends in the kit buffers that drive the gates (buf_4 on the PWM bits, buf_2 on frame), and its output flops take their clock from the root of the clock tree. The constraints time the half-cycle path from the output flops to the gates' retime flops with the gates' input capacitance as the load and the retime flop's measured capture delay and setup. The encoder has 156 cells with 24 flip-flops on a die of 103.25 um by 103.25 um. The worst setup slack of the slot_clk group is 0.037 ns at the slow corner and the worst hold slack 0.069 ns at the fast corner, with no routing and antenna violations. In every whole-circuit bench the function bench prints the retime flop's own setup and hold margins on transistors, at least 0.3 ns at every corner (rows retime_setup and retime_hold).

A two-flop synchroniser releases the reset on a slot_clk falling edge. Its self-checking testbench drives every code from 0 to 31, test mode with every test_way and a code change at every slot, and counted 777 checks with 0 failures against the slot table. The reset test releases rst_n every 100 ps over a slot_clk period and with the clock stopped high and low (24 releases), checks the first frame after each release against the slot table, and counted 7,062 checks with 0 failures and 0 unknown outputs (encoder bench, RTL in Icarus). Both testbenches give the same counts on the routed netlist in `make flow`. The encoder takes 1.33 mW at code 18 at the typical corner, 1.08 mW with the slow Liberty and 1.65 mW with the fast one.

## Area

The output stage is drawn (`layout/output_stage.tcl`) and takes 337.4 um by 458.8 um, 154,800 um² (LVS check of `signoff run signoff/output_stage.toml`). The three ways' bridges, trim and park segments and last driver stages are interdigitated in columns 0 1 2 2 1 0. The rest of the macro is not drawn. The estimate in the README gives about 0.82 mm² for the whole macro, 78% of it decoupling.

![Output stage layout](output_stage_layout.png)

## Limits not met

- PAE stays under the 30% stretch goal at every corner.
- At ff_cold 85 gate devices and 12 predriver devices see more than 1.4 V, up to 1.486 V (see Device voltage). Every device holds at tt, ss_hot and ss_cold, and with slow transistors and vpa at 1.2 V.
- The outputs ring past their rails by up to 221 mV below vss and 165 mV above vpa at the edges after an un-park, against the 100 mV that the architecture aims at. The 1.4 V rows of the output devices hold.
- With slow transistors and vpa at 1.2 V the stress bench's steady pulses miss the architecture's 45 to 55% of the period: 43.5% at -40 C, and at 85 C one P half-cycle after an un-park peaks at 1.071 V, under the 90% of vpa that counts it whole. The function bench was not run there.
- Via2 on the output stage's finger strips carries 139% of the kit's current limit at the 100 mA peak (44% at the mean of a half-wave).
- The output stage's on-resistance reaches 3.76 ohm per device at ss_hot, against the first-cut budget of about 3 ohm (a stretch row of the output stage's own sign-off).

`signoff/pending` lists each of these, except the two stretch goals, with its reason.

Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and a second time later by reading the plan and the
specification. Each finding below was worked as a concrete case. The table gives
the failing case, its severity, what was done, and the bench or run that covers
it. Figures named here are in the README's results table with the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At 10 CPU-seconds per simulated nanosecond the benches needed about
       2,500 ns, or 210 minutes of CI on two cores.
     - Fatal
     - Each bench has a simulated-time budget (about 1,450 ns in all when
       planned; a CI run now simulates about 2,240 ns, see R37), trim
       runs one transient a pass, and planted faults use the function bench.
       The decks set xtrtol = 7 because XSPICE otherwise drops trtol to 1.
     - CPU cost per simulated ns of the full-scale deck and the CI wall time,
       both in the README.
   * - R2
     - With 100 pF on vdd a full-scale park rang vdd by about 0.15 V, so a
       parked NMOS saw 1.47 V at ff_cold.
     - Serious
     - 2.2 nF on vdd and 4.4 nF on vpa of MOS capacitors, the bulk of each
       behind silicided poly, so the package resonance peaks at Q = 1.4. The
       stress bench parks all ways at l = 18 and pulls rst_n low at l = 18.
       Simulation then showed a larger term that the budget had missed, an
       output dip when a way un-parks, which R10 traces to the parked
       primary's current.
     - Rows vpeak_l18, vpeak_l14 and vpeak_unpark at every corner.
   * - R3
     - The retime output landed 80 to 200 ps after clk_p rose, inside the P
       latch's closed half, with under 50 ps to spare at ss_cold.
     - Serious
     - The retime flop runs on a delayed slot clock, so that its output moves
       between the P latch's closing edges at every corner: about 155 ps
       after clk_p rises at tt, 105 ps at ff_cold and 260 to 275 ps at
       ss_cold. A fixed 250 +- 60 ps placement cannot hold, because every
       delay in the path grows 1.7 times from tt to ss_cold.
     - Row function_every_corner, and the ``make retime-shift`` run with
       slot_clk 60 ps early and late at each corner (doc/retime_shift.md).
   * - R4
     - An N latch clocked by clk_p let enN move before clk_n fell, which
       could put a runt on out_n at an un-park.
     - Serious
     - The N latch is clocked by clk_n at its own NAND gate, and the squarer
       outputs are cross-coupled to hold their skew under 5 ps.
     - Row function_every_corner (runt pulses count as errors) and row
       vpeak_unpark.
   * - R5
     - rst_n cleared only the encoder, so with no carrier a way could stay
       with out_p at vpa and out_n at ground, about 0.17 A through the
       winding.
     - Serious
     - rst_n clears the retime flop and both latches asynchronously, so the
       gates park every way without any clock.
     - Benches park_ramp (a vdd ramp with no carrier, no slot clock and
       rst_n low) and park_stop (the carrier stopped with rf_p high at full
       duty, then rst_n low), each printing the highest output and the bridge
       current from vpa (rows park_ramp_out, park_ramp_ibridge, park_stop_out
       and park_stop_ibridge). They are whole-circuit decks, kept apart from
       the squarer's start-up bench so that it stays small.
   * - R6
     - With the trim segments off in park, the parked loop resistance was
       2.4 ohm above the active one, which bowed l = 6 and 12 by 0.24 LSB.
     - Serious
     - A park segment is on only while its way is parked. It was first the
       conductance of code 4; it is now as wide as the main NMOS, to hold a
       parked output closer to ground, and the bench balun is tuned so that
       a 2 ohm difference between active and parked resistance moves the
       transfer by less than 1% (0.17 LSB measured at tt).
     - Row level_sweep_typical now; rows level_error_after_trim and
       model_agreement once the model exists.
   * - R7
     - A 0.5% largest step and a 3% range cannot both hold with three binary
       segments.
     - Minor
     - A unit segment of about 6% of the main section, for a largest step of
       about 0.3% and a range of about 1.4% at tt as planned. The drawn stage
       measures a largest step of 1.14% and a range of 4.2% at tt (trim
       table of commit 4859dca), and the procedure predicts each code from
       the table.
     - Rows trim_spread_before, trim_spread_after and trim_steps.
   * - R8
     - The gate-drive budget counted the bridge gates but not the taper.
     - Minor
     - The budget uses 15 mW per millimetre of bridge width.
     - Rows pae_full_scale and power_total_typical.
   * - R9
     - The encoder runs in co-simulation and draws no supply current, so
       total power and PAE leave out about 2 mW.
     - Minor
     - The routed encoder is not simulated as transistors in the full-scale
       bench, because its 154 cells would add to the cost of every corner's
       run. Its power at code 18 is added to total power and PAE instead, from
       OpenROAD's power report on the routed design with the activity of its
       routed netlist simulated in Icarus at code 18 (1.03 to 1.56 mW over
       the Liberty corners), and the bench prints a note saying so.
     - Rows power_total_typical and pae_full_scale.
   * - S1
     - A capacitance-only extraction of the output stage leaves out the
       wiring resistance of the output, vpa and vss paths, about 0.7 ohm a
       branch, which can take 0.7 dB off the 16.5 dBm expected at ss_hot and
       hide unequal wiring between the ways.
     - Serious
     - The stage gives each way its own bridge supplies (vpa0 to vpa2, vss0
       to vss2), and the core joins them, and each output, through resistors
       that layout/wiring.py calculates from the drawn geometry (0.795 ohm a
       loop at 27 C, the ways within 0.21%), with the metals' temperature
       coefficient.
     - Rows pout_full_scale and pae_full_scale on the extracted stage, and
       tests/test_wiring.py.
   * - S2
     - The trim procedure leaves code 4 in nearly every sample, so swapped,
       reversed or dead trim segments pass every row.
     - Serious
     - A trim-table bench measures way 0 at every code and ways 1 and 2 at
       codes 0 and 7 on transistors. It writes the table that the trim
       procedure uses and fails on a step of the wrong sign or size, a way
       whose range differs, or a committed table that no longer matches.
       The production trim reads each way on the same schedule, because
       earlier readings caught the output network's ringing and trimmed it
       (doc/failures.md).
     - Rows trim_steps and trim_spread_after.
   * - R10
     - A parked primary, tuned by its series capacitors, carried 60 mA
       leading the carrier, so at an un-park the bridge NMOS conducted in
       reverse and the output fell to -0.25 V at tt and -0.40 V at ss_cold.
       vpeak_l18 and vpeak_l14 read 1.41 to 1.49 V.
     - Serious
     - Networks by the output network rule were tried and recorded in
       doc/failures.md. The rule was met only by networks that cost a
       binding row (the level sweep, or the first half-cycle after an
       un-park at the slow corners). The fix kept the first balun: the gate
       enables the trim segments a slot ahead of an un-park, so their NMOS
       holds the output at the edge, and the bridge is 20% wider. The rule
       is still missed (up to 296 mV below vss in the CI run of commit
       4859dca), and the rows hold with at least 15 mV to spare.
     - Rows vpeak_l18, vpeak_l14 and vpeak_unpark at every corner; the
       stress bench prints each way's un-park current and the excursions.
   * - R11
     - With no primary capacitor the magnetizing current flows through the
       bridge, and full scale stays near 16.2 dBm at ss_hot.
     - Serious
     - Not used; every network tried keeps a primary capacitor.
     - Row pout_full_scale.
   * - R12
     - An un-park that starts with the N half meets the same parked current,
       because that current is locked to the carrier.
     - Serious
     - Not used; the first active cycle starts with the P half.
     - Nothing to run; the reasoning is in the architecture.
   * - R13
     - A current that helps an edge flows back through the device that turns
       on, and a park from rst_n meets the primary current at any phase of
       the carrier.
     - Serious
     - The stress bench pulls rst_n low at four carrier phases at l = 18
       and prints the largest excursion past each rail.
     - Row vpeak_l18 with its rst_n phases.
   * - R14
     - The last driver stage's gates see vdd, 1.32 V at ff_cold, and the
       rows do not judge those devices.
     - Minor
     - The stress bench prints the last driver stage's peak. It reads
       1.57 V at ff_cold across the park gate driver's PMOS, because a
       parking output pulls the park gate below ground; not fixed yet
       (doc/failures.md).
     - Stress bench output, printed only.
   * - R15
     - The CI budget undercounted the simulated time, and the extracted stage
       adds to the cost per nanosecond.
     - Serious
     - Magic extracts every finger as a device, about twelve times slower
       than the schematic, so layout/merge_fingers.py merges the parallel
       fingers of the capacitance-only extraction, which is exact for it.
       The benches solve with KLU (and rshunt = 1e12, which one stress run
       needed), the output stage's sign-off runs beside the whole-circuit
       one, and the planted circuit fault is judged at the typical corner
       alone.
       The README records the cost per nanosecond and the CI time.
     - CI wall and CPU time in the README.
   * - R16
     - Full scale had 0.34 dB of margin at ss_hot before the stage was drawn.
     - Serious
     - The bridge, trim and park segments and their last driver stages are
       20% wider, and the drawn loop resistance is in every extracted run.
     - Row pout_full_scale at every corner on the extracted stage.
   * - R17
     - Parking every way at l = 18 rings vpa against vss.
     - Minor
     - 4.4 nF on vpa, damped to Q = 1.4.
     - Row vpeak_l18 (park steps) at ff_cold.
   * - R18
     - The retime output moves about 105 ps after clk_p at ff_cold, so
       mismatch in the delay chain and flop eats the hold margin.
     - Minor
     - Shown by runs outside CI. No sample loses or adds a half-cycle by
       timing, but over mismatch at ss_cold one pulse after an un-park lasts
       70.16% of the period against the 70% of a whole half-cycle (2 cycle
       errors in one of five samples); not fixed, listed in signoff/pending.
     - ``make retime-shift`` (doc/retime_shift.md) and ``make
       function-mismatch`` (doc/function_mismatch.md).
   * - R19
     - The encoder's slot-0 path ran from the code pins through the division
       into way counts, half a slot ahead of the launch, and missed setup by
       0.77 ns at the slow corner with the 5% derate (routed by the stock
       flow).
     - Serious
     - Each way compares the code with a fixed threshold once a slot, and a
       shift register plays out slots 1 to 5, so slot 0 is a few gates deep.
       The flip-flops went from 12 to 22. A bounded Yosys comparison with
       the first RTL over 40 cycles found no difference, and both
       testbenches pass on the RTL and on the routed netlist.
     - Rows encoder_setup_slack, encoder_hold_slack and encoder_bench.
   * - R20
     - A level read within its first frame came out 1 to 2% low at tt,
       because the output network rings after a level change, and a level
       read over one slot hides the loss at each slot change, which the model
       does not have.
     - Minor
     - Each of l = 6, 12 and 18 is held for two frames and read over six
       slots from 8 ns after its first frame, where later windows agreed
       within 0.03%. The settling was chosen at tt.
     - Row model_agreement at every corner.
   * - R21
     - The trim bench's DC run of the loop resistances read signed voltages,
       so a way wired the other way round would stop the bench with a
       negative resistance instead of showing in the model as a way in
       opposite phase (found by reading the code).
     - Minor
     - The DC run reads magnitudes, and the way-alone phasors carry each
       way's polarity.
     - Planted fault tests/faults/way1_outputs_swapped.patch on row
       level_error_two_samples, and benches/tests/test_model_bench.py.
   * - R22
     - The whole-circuit benches drive the gates from the co-simulated
       encoder through kit buffers, while the routed encoder drives its
       outputs straight from its flip-flops. With a buffer in that path the
       slow corner's setup slack would be about -0.04 ns.
     - Minor
     - Not reconciled. The flow's output delays hold the 0.3 ns setup and
       hold at the retime flops for the unbuffered outputs.
     - Listed in signoff/pending (encoder:record:output_buffers).
   * - R23
     - With the model bench at every corner, CI took 2,913 s, over the 40
       minutes allowed. signoff starts one run per core in the order of the
       rows, and the single 115.5 ns code sweep started 23 minutes in and
       set the end of the whole-circuit run, with the trim table and a
       nominal trim run behind it.
     - Serious
     - The sweep runs as three transients side by side and the trim table
       as two, a second trim pass reads only the ways whose code moved, the
       model bench reads l = 18 over one slot, and the planted fault of the
       model's figure is judged on two mismatch samples that the main run
       already simulates. CI took 2,299 s.
     - CI wall and CPU time in the README.


Review of the signed-off macro
------------------------------

The signed-off macro (every binding row met in the CI run of commit 497e7b5)
was read as a tape-out review reads it, from that run's waveforms, reports and
netlists, and the architecture was revised. The findings R24 to R39 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R24
     - At ff_cold 51 devices of the last driver stages passed 1.4 V, up to
       1.567 V across the park gate driver, in ordinary switching as well as
       at parks.
     - Serious
     - Every stage that drives an output device's gate, the kb and eb
       inverters and a new enable buffer included, runs on vpa. The park and
       trim gate tracks run beside supply shields, the park segment is 20 um
       and its hold device and the NOR pull-downs are sized against the
       coupling. No device of the output stage passes 1.4 V at any corner
       (1.376 V across an output device and 1.366 V in a last driver stage at
       ff_cold, stress bench, CI run of commit 4859dca). Every inner stack
       node of the gates is now held near a rail, and every device holds at
       tt, ss_hot and ss_cold, but at ff_cold 87 gate devices pass 1.4 V, up
       to 1.486 V where the latch nodes rise above vdd on the carrier edges,
       and 12 predriver devices reach 1.405 V (three attempts in
       doc/failures.md).
     - The stress bench's device groups at every corner. The project row
       vpeak_devices is not in signoff/triad.toml while the gates miss, and
       the miss stands in signoff/pending.
   * - R25
     - The stress check judged only devices with a terminal on an output,
       and in a disabled trim unit the NOR's inner stack node had no DC path.
     - Serious
     - The stress bench judges every MOS device of the macro across every
       pair of terminals and prints, for each group (output devices, last
       driver stages, predrivers, gates, squarer, decoupling, encoder
       buffers), the count over 1.4 V and the worst device with its
       voltage. Two 1 um keepers give the NOR stack nodes a DC path in a
       disabled unit, and followers hold every inner stack node of the
       gates' NAND gates and latches near a rail while the devices that
       would drive it are off.
     - The stress bench's device groups, benches/tests/test_post.py.
   * - R26
     - At ss_cold the first pulses after an un-park reached 66% of the
       period without mismatch and 70.16% with it, and after the stress
       bench's reset release out0_p reached 71.6%; steady pulses were 57% at
       ss_cold and ss_hot.
     - Serious
     - The function bench saves the clocks, gate outputs, predriver outputs
       and bridge gates, and the terms were measured apart at ss_cold
       (doc/pulse_width.md). Two were removed where they arise: the clocks
       stretched together when the die's rails moved against the board
       ground, which cross-coupled inverters between the squarer's buffer
       outputs remove, and the gate's NAND and the predriver's first stage
       rose and fell unevenly, which the NAND clock PMOS (6.8 um) and the
       first taper NMOS (9.8 um) balance. The third, the park segment holding
       the first P half-cycle back, went with the 20 um park segment (R29).
       Every corner holds without mismatch; over five mismatch samples at
       ss_cold one sample's steady pulses read 44.42 to 55.47%, listed in
       signoff/pending.
     - Rows pulse_steady_narrowest, pulse_steady_widest,
       pulse_first_narrowest and pulse_first_widest on the function bench,
       and stress_pulse_* on the stress bench, at every corner;
       ``make function-mismatch`` (doc/function_mismatch.md).
   * - R27
     - The startup and stability benches loaded each clock with 21 um of
       gate and 30 fF against 57.6 um and 60 fF in the macro.
     - Minor
     - Both benches load each clock with the clock-input devices of three
       gates (benches/clock_load.spice) and 60 fF.
     - Rows squarer_startup and squarer_phase_margin, and
       benches/tests/test_clock_load.py, which holds those devices to the
       gate netlist.
   * - R28
     - The harness connected the outputs straight to the balun. With 0.5 nH
       per pin and the capacitors unchanged, full scale at ss_hot fell by
       0.79 dB to 15.84 dBm.
     - Serious
     - benches/package.spice puts 0.2 pF of pad, 0.1 ohm and 0.5 nH of bond
       wire on every output pin in every whole-circuit bench, and the model
       adds the bond wires to each primary loop. Each primary's two series
       capacitors now cancel both bond wires as well as 60% of the winding
       (4.523 pF each), and the datasheet gives that rule for a user's own
       package. 5.276 pF and 4.0 pF each read lower at ss_hot (fullscale
       bench, build/work/c5276_ss_hot and c4000_ss_hot). Most of the loss
       that remains is the pad capacitance at the slow corner: without it
       the package cost 0.10 dB at ss_hot, with it 0.43 dB
       (build/work/nopad_ss_hot, nopkg_ss_hot and pkg_full_ss_hot).
     - Row pout_full_scale at ss_hot, and tests/test_transfer.py.
   * - R29
     - Size comments that did not match the loads: the park NMOS asked for
       280 um where 56 um held the parked current, the predriver's last stage
       was commented for 0.6 pF against 1.5 to 2 pF, the enable drivers ran at
       a fanout of about 24 against the commented 5, and the squarer's output
       ratio was 1.83 against the recorded 2.2.
     - Minor
     - The park segment is 20 um, sized for the parked current and for a
       parked loop resistance near the active one (R6). The enable drivers
       run at a fanout of 4.5. The comments beside those devices, the
       predriver's last stage and the squarer's output stage were restated
       from the loads they drive.
     - The model bench's active and parked resistances at every corner, and
       a read of the schematics.
   * - R30
     - The flow's setup slack of 0.060 ns at the slow corner was for a
       netlist without the output buffers that every bench has, and the
       co-simulation's default 1 ns delays put the PWM bits at the retime
       flop about 0.93 ns early.
     - Serious
     - The routed encoder ends in the kit buffers that the benches drive the
       gates with, its output flops take their clock from the root of the
       tree, and flow/encoder.sdc times the half-cycle path with slot_clk 52%
       high, its uncertainty, the gates' input capacitance and the retime
       flop's capture delay and setup. spice/triad.spice has 1 ps bridges and
       a d_cosim delay per corner set to the routed arrival at the output
       buffer's input, so the transistor buffer counts once. The function
       bench prints the retime flop's setup and hold margins.
     - Rows encoder_setup_slack, encoder_hold_slack and retime_setup,
       retime_hold (at least 0.3 ns at every corner);
       benches/tests/test_flow_bench.py checks that the outputs end in the
       buffers and that the co-simulation's delays match the routed
       arrivals.
   * - R31
     - The reset release was not synchronised: the routed flops left reset
       over 0.25 to 0.67 ns, so about 0.78 ns of each 2 ns slot was unsafe
       for a release, and the reset test checked one instant.
     - Serious
     - A two-flop synchroniser in rtl/encoder.sv asserts reset at once and
       releases it on a falling slot_clk edge, and the outputs stay low until
       the first whole frame. The reset test releases rst_n at every phase of
       slot_clk in steps of 100 ps or less and checks the first frame after
       each against the slot table, failing on any unknown output.
     - Rows encoder_reset and encoder_bench, on the RTL and on the routed
       netlist (make flow).
   * - R32
     - The flow bench took the worst slack over every path group, so with
       slot_clk unconstrained setup read the reset group's 0.999 ns and hold
       read infinity, both passing.
     - Minor
     - benches/flow.py reads the slot_clk group only, and fails on
       unconstrained endpoints, a slack of a period or more, an infinite
       hold, a missing group or report, and a garbled slack.
     - benches/tests/test_flow_bench.py, one test for each.
   * - R33
     - The production trim accepted every part: readings 1.00, 1.00 and
       0.95 gave codes 2, 2 and 7 and 2.16% predicted spread, and a way at
       1e-4 got code 7 without an error.
     - Serious
     - ``trim_part`` in model/trim.py keeps each way nearest the mean, reads
       again the ways whose code moved, and rejects a part with a reading
       more than 10% from the trim table's way-alone fundamental or a
       predicted or measured spread over 2%. A missing or garbled reading
       stops it with an error. The datasheet states the rule.
     - tests/test_trim.py (both readings of the failing case, a dead way,
       a misread on a moved way, unequal ways in both orders, a missing
       reading), and row trim_spread_after.
   * - R34
     - With step_errors returning nothing, or the trim read 3 ns after a
       test_way change, every unit test passed, and a missing trim table
       printed a note and skipped its comparison.
     - Serious
     - Known-answer tests of step_errors: bits 0 and 1 swapped, bits 0 and 2
       swapped, bit 1 or bit 2 doubled, either way's range 40% high or low,
       and a committed table 0.2% off at three codes. A ringing trim pass
       reads within 0.05% on the bench's schedule and about 0.4% off when
       read 3 ns after each change. The trim-table bench writes its new
       table and then fails when the committed one is missing.
     - benches/tests/test_trim_bench.py, row trim_steps.
   * - R35
     - The model read 0.1 to 0.3 dB high at every level and turned its phase
       2.7 to 5.1 degrees from l = 6 to 18 against 6.5 to 18.5 on the
       transistors, because it left out the shared supply feed and the
       level-dependent delay.
     - Serious
     - The model bench's levels run starts with l = 15, whose slots hold two
       and three ways. From them each way gets a factor for two and for
       three ways driving: the core supply (vpa against vss) over its supply
       alone, and the phase of its source (bridge voltage plus primary
       current through its loop resistance) against its phase alone. The
       compared levels are not the ones the factors come from. The phase
       error at l = 6, 12 and 18 is printed and held to 5 degrees.
     - Rows model_agreement and model_phase at every corner.
   * - R36
     - The sweep read each code in its first frame, 1.8%, 0.9% and 0.1% below
       the settled readings at l = 6, 12 and 18.
     - Minor
     - Each code is held for two frames and read over six slots from 8 ns
       after its first frame at the outputs (l = 18 over one slot), as the
       model bench reads its levels.
     - Row level_sweep_typical.
   * - R37
     - CI cost 16,240 CPU-seconds and 42.5 minutes on 8 cores, and the cost
       per simulated nanosecond had risen from 5.4 to about 9 CPU-seconds
       without a traced cause.
     - Serious
     - Not fixed. The rise was traced with ngspice's rusage: the deck of
       commit e54e905, run unchanged, takes 234 CPU-seconds for the same
       Newton iterations that took 131 s then, so most of it is the
       machine, and the present circuit takes 13% more iterations. A step
       limit gained nothing, trapezoidal integration saved 22% but moved
       the sweep by 0.011 LSB and the stress figures by up to 8 mV, and more
       supply damping shortened the settling by about 1 ns, so none was
       kept. The CI run of commit 4859dca took 3,026 s and 19,862
       CPU-seconds, over the 9,000 CPU-seconds and 25 minutes set for this
       revision; the miss stands in signoff/pending.
     - The CI wall and CPU time and each bench's time in the README.
   * - R38
     - The documents disagreed on the trim step and range, the simulated
       nanoseconds, the PAE floor, the excursion and the decoupling share;
       the layout picture had no scale, and the block diagram left out
       test_en, test_way and frame.
     - Minor
     - The README's and datasheet's figures are taken from the CI run they
       name, the layout picture has a scale bar and labels, and the block
       diagram shows test_en, test_way and frame.
     - A read of the README and the datasheet against that run's reports.
   * - R39
     - A predistortion table built on the model's phase would have missed
       6.6 degrees of the transistors' phase change at tt and 14 degrees at
       ss_cold.
     - Serious
     - The model's phase comes first (R35): the model now reads within 5
       degrees of the transistors at l = 6, 12 and 18 at every corner. No
       predistortion table is built yet; its residual on transistors at tt
       and ss_cold comes with the table.
     - Row model_phase at every corner.
   * - R40
     - Output devices reached 1.46 V when a way un-parked inside a code,
       with slow transistors and vpa at 1.2 V.
     - Minor
     - A parked way's P-output segments and park segment let go in its
       first cycle.
     - Rows vpeak_*_slow_vpa_high.

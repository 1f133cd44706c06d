Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it and worked from the
requirement and the plan alone. A second reading of the plan later added two cases, and the review of
the drawn core added three more (26 to 28). A review of the sequencer, with its clock gate and its
flow, added three more (29 to 31), and the wake-up after power-up and at a rising edge the last two.
Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row with no fix yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 2 x 2 um MIM unit with a minimum switch keeps 4.2% of an off unit, so x = Ct/C0 falls to
       0.00391 and the span reads 19.9% at tt. A fixed non-MIM load of 5% of C0 moves x by +-1%
       between cap corners, so trim_step reads 0.4004% at ss.
     - Blocks trim_span and trim_step
     - One 3 x 3 um unit (19.8 fF) for every CDAC and trim capacitor, fixed top-plate load under 2% of
       C0, off-switch residual under 2% of a unit, switches scaled with their bit, x counted in
       effective units and the pad count set from the trim bench at tt, ss and ff.
     - Bench trim at tt, ss and ff (rows trim_step and trim_span).
   * - 2
     - With bottom-plate sampling topp - topn = att (Vdac - Vin). Taking voutp from the topp side gives
       -70 mV where +70 mV is expected at Vin = 280 mV, D = 7.
     - Blocks function and model rows
     - voutp is the stage-2 drain on the topn side (``residue_path`` in ``spice/hinres.spice``).
     - Bench function (function_typical at tt, function_corners at every corner).
   * - 3
     - A 167 uA ladder through the 10 ohm reference sources leaves 296.7 mV between the pins, and a
       fixed 75 mV step then expects 70 mV where 81.7 mV is right.
     - Blocks function_typical, risks model_agreement
     - The expected residue is taken from Vin and Vref at the macro pins. The ladder draws at most
       20 uA.
     - Bench function through ``benches/residue_check.py`` and its tests, and the model bench, which
       gives the model the Vin and Vref that the transistors saw at their pins.
   * - 4
     - A ramp in 9.375 mV steps lands on all seven thresholds, where a symmetric schematic decides on
       numerical noise and one code of disagreement moves the residue by 300 mV.
     - Blocks model_agreement
     - 32 conversions, four per code at 9.375 and 28.125 mV either side of the code centre, ideal
       thresholds in the model, and a printed count of code differences.
     - Model bench at tt, ss and ff (model_agreement), which prints ``code_differences``: none at any
       corner in ``signoff sim signoff/hinres.toml model``. The ladder-tap fault moves six of the 32
       points at tt (``doc/model_design.md``).
   * - 5
     - At ff, 85 C, V_X floats between an off pfet and an off nfet in power-down, and the pfet leakage
       can turn M5 and M6 on, up to 1.5 mA each.
     - Risks sleep_current
     - pd pulls V_X+ and V_X- to vss inside ``residue_amp``. M7 and M8 off-current is part of the
       amplifier's sleep budget.
     - Bench sleep at ff (sleep_current).
   * - 6
     - In power-down vcmi falls to a rail and the top plates follow, so at wake-up 3.5 pF per plate
       must be recharged by 0.9 V. A 20 uA replica needs about 320 ns and the residue settles near
       600 ns.
     - Risks wake_up
     - The top plates are held through pd switches in ``top_switch``, and vcmi waits in the bias
       generator, at vrefp rather than vrefn, because vcmi sits near 1.16 V. Wake-up then moves the
       plates by about 0.1 V. vcmi's drive for that charge is in the bias budget.
     - Bench wake at every corner, started from the power-down operating point (wake_up).
   * - 7
     - A constant-gm bias alone puts the output common mode at 1.16 V at ss and 0.57 V at ff, outside
       0.9 +- 0.2 V, and the plan checked M5 headroom only at ss.
     - Other (next-stage interface), risks amp_linearity at ff
     - The stage-1 current is set from vdd - vcm across a res_high_po replica of R_L, and M5 and M6
       headroom is checked at ff 1.9 V 85 C.
     - Bench function prints the output common mode at every corner, and bench settle's
       ``ocm_error_mv`` is held to 100 mV by the project's row output_common_mode.
   * - 8
     - A 22% cut of L3 still gives 1.65 in the paper's Fig. 6, so a planted length fault may not fail
       amp_linearity, and a model that fits its thresholds absorbs a ladder-tap fault.
     - Other (the faults check)
     - The planted length comes from a recorded amp_dc sweep where the ratio clearly exceeds 4. The
       model keeps ideal thresholds.
     - The faults checks of the clean-clone CI run on commit bae51ac, one for each of the four
       planted faults, all caught. In circuits: ``short_feedback_length.patch`` fails amp_linearity
       with 9.56 1/V^2 at ss, and ``ladder_tap.patch`` fails model_agreement with 300.1 to 301.9 mV at
       every corner (``signoff run signoff/hinres.toml``). In the layout: ``rs_contact.patch`` fails
       LVS of the residue amplifier, with s1 and s2 unmatched (``signoff run
       signoff/residue_amp.toml``). In the logic: ``wake_count.patch`` fails logic_bench with 4
       failed checks, one at each wake-up (``signoff run signoff/hinres.toml``).
   * - 9
     - A bias that never starts is "within 1% of its final value" at once, and a comparator that never
       toggles drives the bisection to one end of its bracket.
     - Other (a dead block could pass)
     - startup prints settle_us only when the final current is within 30% of the design current in
       the deck. comp_offset prints no value unless the output differs across the bracket.
     - Own tests with a dead start-up and a stuck comparator in ``tests/cases``.
   * - 10
     - A conversion costs 7.5 to 15 CPU seconds, so a 64-conversion model costs 8 to 16 minutes per
       corner and the plan's CI estimate is low.
     - Other (the 30 minute aim)
     - The model uses 32 conversions. The CI budget is recounted per bench.
     - ``make test`` prints the wall and CPU time of each configuration's run.
   * - 11
     - Summing the three pin currents lets 20 uA that enters at vrefp and leaves at vrefn cancel, so a
       ladder switch left closed in power-down passes sleep_current at 0.75 uA.
     - Risks sleep_current
     - Each pin's current is averaged over whole clock periods and only the pins that draw current
       are added (``benches/supply_current.py``). Active power is summed the same way.
     - Own test ``test_reference_leak_is_not_cancelled_by_its_return`` and bench sleep at ff.
   * - 12
     - Every residue figure is differential, so an output common mode 0.26 V off at ss passes every
       row and shows up only when the back end is designed.
     - Other (next-stage interface)
     - Bench settle measures (voutp + voutn)/2 8 ns into amplify at every corner.
     - The project's row output_common_mode (at most 100 mV from (vrefp + vrefn)/2, every corner).
   * - 13
     - At ss, lat rose 1.31 ns after the clock edge and comparator 4 decided at 2.36 ns with 1 mV of
       overdrive, while phi2 began at 1.62 ns. The DAC first followed the decision still held from the
       previous conversion and reversed, and the settle testbench, with its code on static sources,
       could not see it.
     - Risks settling and the truth of its figure
     - lat leaves the node that drives phi1e, each DAC slice switches on its comparator's up or down
       output, which stays low until the decision, and phi1 opens the bottom plates after the
       decision. The settle testbench takes its code from the live sub-ADC with 1 mV of overdrive and
       the previous decision opposite.
     - Bench settle at every corner (settling, and the project's rows phi2_delay and aperture_skew).
   * - 14
     - 0.67 fF of metal3 to substrate per 3 x 3 um cell sits in series with every off trim cell and
       moves x = Ct/C0 by about -4.7%, so trim_span falls to about 19.3%.
     - Blocks trim_span
     - Each trim cell's metal3 plate faces the top plate, so its parasitic is a fixed load. Plate and
       wire estimates on the trim and CDAC plates. Half slices of 14 cells (Cs = 224 cells) and a pad
       of 10 and two thirds cells put x back in the window at tt, ss and ff.
     - Bench trim at tt, ss and ff. The crossings of transistors with passives still miss (pending).
   * - 15
     - A mismatch run with ``MF=64 m=64`` and no ``mult`` drew trim bit 6 as one cell's sample. With
       the cap_mim_m3_1 model's own 0.93% per cell, 9 to 37% of arrays stepped by more than 0.4% at
       the low-code carries.
     - Risks trim_step
     - One instance per MIM cell in the CDAC and the trim arrays.
     - The project's row trim_step_mismatch (20 fixed-seed samples of the combined library's data set).
   * - 16
     - At ss, ready rises at the 9th edge with the residue 0.47 mV from its final value.
     - Blocks wake_up
     - The follower tail is mirrored from vbp, so the follower stays off and vcmi waits near vrefp until
       the loop has pulled vbp down. The follower pair is driven from its own copy of the replica, so
       the plate recharge stays out of the loop, and its tail is twice as strong. The tail no longer
       hangs on the core's nb. Attempts 12 to 21 are in ``doc/design_failures.md``.
     - Bench wake at tt, ss and ff and at the crossings ss_hot and ff_high_rc (wake_up).
   * - 17
     - The start-up guard accepted a final current within 30% of 1.9 mA, and fast transistors at
       -40 C end at 2.42 mA (+27%), so a live core could give no value at a crossing.
     - Other (a live block could fail, a dead one could pass)
     - ``benches/startup_settle.py`` refuses a final current under a 1 mA floor written by the deck.
       A live bias with its amplifier draws 1.60 to 2.42 mA, a core with its start-up removed under
       5 uA.
     - Own tests with the dead, half-started and fast cold cases, and bench startup at every corner.
   * - 18
     - Each comparator alone resolves its threshold within 4.4 mV, but in the whole stage inputs more
       than 4 mV outward of +-75 and +-150 mV still took the lower code, and no testbench measured
       comparators 1 to 3 and 5 to 7 in the stage.
     - Risks function_corners and the sub-ADC budget
     - The thresholds testbench bisects all fourteen thresholds, rising and falling, in the stage. Most
       of the shift was the input pins' kick at lat, and the inp and inn dummies are now 4.8 um; a
       smaller outward shift remains (see ``doc/sub_adc_design.md``).
     - The project's rows subadc_threshold (10 mV) and comparator_offset_budget (sigma 6 mV).
   * - 19
     - ``trim_nominal`` was 57 while the stage_gain search at tt picked 55, about 0.5% of gain.
     - Other (function_typical margin)
     - ``trim_nominal`` in ``spice/hinres.spice`` is taken from the stage_gain search at tt after the
       last change to the residue path.
     - function_typical and bench stage_gain at tt.
   * - 20
     - The 0.15 um pfets of the CDAC switch drivers leak 48 nA per um at ff, 85 C, 0.83 uA of the
       0.955 uA in power-down.
     - Risks sleep_current
     - Driver pfets at 0.25 um (4.4 pA per um).
     - Bench sleep at ff.
   * - 21
     - Extraction keeps net names but renumbers devices, so the amp_loop testbench's ``alter`` of the
       loop test-point resistors finds nothing once a block is drawn.
     - Blocks amp_stability and the bias loop rows on the extracted netlists
     - The loop probes stay in series with the test-point resistors, each of which lies across its
       probe source and so leaves the measured loop unchanged.
     - Bench amp_loop on the extracted bias generator at tt, ss and ff.
   * - 22
     - Half slices of 14 cells (Cs = 224 cells, 4.4 pF per side) change the plan's CDAC of 240 cells.
     - Other (architecture change)
     - kT/C stays at about 43 uV differential, under the 100 uV budget. The DAC levels stay
       (D - 3.5) Vref / 4 because every slice shrinks alike. The stage gain is re-trimmed.
     - Benches trim, stage_gain and function at every corner.
   * - 23
     - With ready at the 9th rising edge, the residue at ss, 85 C was still 0.41 mV from its final value
       when ready rose.
     - Blocks wake_up
     - The first residue that ready marks is the one at the 10th rising edge, and the function
       testbench applies its inputs 20 ns later. ready rises at the falling edge before it, so that
       a release of pd at any phase wakes within 191 ns (``doc/sequencer_design.md``).
     - Bench wake at every corner and crossing (ready_ns against settled_ns), bench function, and
       the logic testbench's releases at four phases of clk.
   * - 24
     - At ss, 85 C with high res and cap the output pole R_L C_L of the drawn amplifier left 0.36 mV of
       settling error at 8 ns.
     - Blocks settling at a crossed corner
     - 0.41 pF of MIM across R_S puts a zero near the output pole. R_S and R_L are the same resistor
       type, so the zero follows the pole over the res corners.
     - Bench settle at every corner and crossing, and the project's row settling_ss_hot.
   * - 25
     - Fixed metal estimates on the trim array moved x = Ct/C0 by 2.77% between ff with high passives
       and ss with low passives, against a window of 2.1%.
     - Blocks trim_step and trim_span at the crossings
     - The metal estimates follow the kit's field-oxide factor, and the trim cells of a side share one
       metal3 plate. The pad is 13 1/4 cells.
     - Bench trim at every corner and crossing, and the project's rows trim_step_ss_hot and
       trim_span_ff_low_supply. Every corner still stands within 2% of the trim rows.
   * - 26
     - Review of the drawn core, finding 18. At tt the function testbench's residue error followed the
       DAC level, 1.92 mV at codes 0 and 7 against 0.2 to 0.35 mV at codes 3 and 4. lat rose 12 ps
       after phi1e and the comparators read the input pins, so the dummies' charge pushed the pins
       outward while the top switch was still closed, and the CDAC took the input about 0.2% large.
     - Blocks model_agreement, takes 83% of function_typical
     - Each comparator holds its input on a sampler of its own (two native 1.5 / 0.5 um switches and
       11 MIM units per side), opened by phi1e, and lat follows phi1e through three inverters. A probe
       of the pins and top plates around the edge showed the cause first (``doc/design_failures.md``).
     - function_typical at tt with the error by code (0.466 mV), the project's rows aperture_skew and
       latch_after_sampling from bench settle at every corner, and the model bench at every corner.
   * - 27
     - Review of the drawn core, finding 19. Every threshold in the stage sat outward, 8.6 to 9.6 mV at
       the locked corners and 11.60 mV at ff_high_rc, so the residue reached about 316 mV at 3 sigma
       against the next stage's 300 mV.
     - Risks the next stage's range at 3 sigma, model_agreement; an own row missed at a crossing
     - The comparators' taps are held on samplers of the same cell, so a comparator's kick lands alike
       on its input and reference pairs and never on the shared taps, and all four dummies are 4.8 um.
       The redundancy budget with its measured terms is in ``doc/sub_adc_design.md``.
     - Bench thresholds at every corner (rows subadc_threshold and subadc_threshold_ss_hot) and at the
       crossings by ``make crossings``.
   * - 28
     - Review of the drawn core, finding 20. The CDAC's voltage lags the input pins by 0.38 to 0.47 ns
       while it tracks, and the comparators read the pins, so at a full-scale 25 MHz input the CDAC
       holds a value up to 22 mV from the one the comparators decide on. No testbench moved the input
       during track.
     - Risks the next stage's range for fast inputs
     - The samplers use the CDAC's input device and a capacitance that gives the CDAC's lag to within
       20 ps at tt, ss and ff, and open on phi1e with the top plates.
     - Bench fast_input at every corner (a coherent full-scale sine at 23.4375 MHz, largest residue,
       the project's row fast_input_residue).
   * - 29
     - Review of the sequencer, finding 1. With pd high from time zero and no edge, the RTL's flops,
       which reset on a rising edge of pd in simulation, stay unknown, and after the release the
       count stays unknown, so ready never rises (unknown in the RTL, low in the model). The synthesised netlist
       resets, because the kit's flops reset on the level.
     - RTL and model only
     - None yet. The reset test raises pd from unknown to high, as a supply ramp with pd high does.
       Instancing the kit's flops by hand would give the RTL level resets.
     - An Icarus case of the reviewer with ``logic pd = 1'b1`` (outside CI). Open in
       ``signoff/pending`` (logic_reset_pd_from_time_zero).
   * - 30
     - Review of the sequencer, finding 2. At ss, 1.7 V, -40 C a release of pd 347 ps before a
       rising edge left the enable latch metastable, and the first gated pulse came 6.5 ns late and
       3.55 ns wide, against the statement that the gated clock starts with a full edge.
     - Low (no functional failure)
     - Only run_sync[0] and edge_count[0] change on that pulse, both from a constant D, so run or
       ready is one period late at most. The RTL, the SDC and the datasheet now say so.
     - An ngspice bisection of the sequencer's cell netlist at ss (outside CI), and the logic
       testbench's releases at four phases of clk.
   * - 31
     - Review of the sequencer, finding 3. The SDC held ready, which rises at a falling edge, to the
       next falling edge, so STA allowed it 28 ns where the next stage samples it 10 ns later.
     - Low (5.81 ns of slack either way)
     - ready is held 2 ns before the rising edge, run 2 ns before the falling edge.
     - Bench flow (flow_setup), and a run of OpenSTA on the routed netlist at the slow corner
       (ready 5.81 ns, run 5.97 ns of slack).
   * - 32
     - pd released 15 ns after a supply ramp. The minimum nfet holds leave the plates near 0.72 V, and
       the first marked residue is 1.49 mV off at ss, 85 C.
     - Blocks wake_up
     - Native 8/0.5 um holds.
     - Bench wake_ramp, rows wake_up_power_up and its ss, 85 C crossing.
   * - 33
     - pd released 50 ps before a rising edge, which is not counted: the first marked residue is
       sampled 200.05 ns after the release.
     - Blocks wake_up
     - Count anchored to the falling edge by a second latch, run at the 7th edge.
     - Bench wake, rows wake_up and wake_up_at_edge.

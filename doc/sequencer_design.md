# Sequencer

The sequencer (`rtl/sequencer.sv`) stops the stage's clock in power-down, synchronises the release
of pd, and counts the wake-up. It is synthesised by Yosys to sky130_fd_sc_hd cells
(`rtl/synth.tcl`), and `rtl/gates_to_spice.py` writes the cell netlist that every whole-stage
testbench simulates in ngspice. The same RTL runs inside the real-number model.

| signal | direction | function |
|---|---|---|
| clk | in | stage clock, high is track |
| pd | in | asynchronous, high is power-down |
| bias_en | out | ~pd, enables the bias generator at once |
| run | out | starts the phase generator, at the 7th counted rising edge of clk after pd falls |
| ready | out | residue settled, at the falling edge of clk after the 8th counted rising edge |

The count starts at the first rising edge of clk after the first falling edge that follows the
release of pd, 10 to 30 ns after the release.

## Clock gate

clk keeps running in power-down, so nothing behind the first gate may switch. The gate is five kit
cells instanced by hand and kept through synthesis:

- `hold_gate`, an and2_1 of clk and bias_en, is high only while clk is high and pd is low.
- `release_latch`, a dlrtp_1, passes bias_en while `hold_gate` is high and is reset by pd.
- `open_gate`, a nor2_1 of pd and clk, is high only while clk is low and pd is low.
- `enable_latch`, a dlrtp_1, passes the first latch's output while `open_gate` is high and is reset
  by pd.
- `first_gate`, an and2_1 of clk and the enable latch's output, gives the gated clock.

The two latches form a flop on the falling edge of clk. A release of pd while clk is low waits in the
first latch until clk rises, and a release while clk is high waits in the second until clk falls, so
the enable changes only just after a falling edge and the first gated pulse is always whole. clk
drives the pin next to the output of each of the three gates. With pd high the other input holds the
output, and the node between the stacked devices stays at its rail, so the stage draws 0.0145 uA in
power-down at ff, 85 C (`signoff sim signoff/hinres.toml sleep --corner ff`). The kit's own
latch-based gate (dlclkp_1) gave 0.440 uA in an earlier run, because its internal inverters switch
with clk.

A release shortly before a falling edge of clk may be caught at that edge or at the next, as for
any asynchronous input. At ss, 1.7 V, -40 C a release 1 ns before the edge was caught at the next one
(bench wake_ramp), and 2 ns before at that edge. A first latch left metastable resolves during the
low phase while the second latch is open, 10 ns before first_gate passes clk, so such a release
delays run and ready by one period at most and never shortens a gated pulse.

In `spice/phase_gen.spice`, run reaches the a21oi_4 one nand2_1 delay before gated_b falls, so
track_early dips once when run rises while clk is high. A copy of the wake testbench with the phases
saved (outside CI, with run at the 2nd edge) showed the dip at its worst: track_early fell to 1.18 V
at ss and 1.08 V at ff, and phi1e, lat, phi1 and phi2_b did not move.

## Wake-up count

A 4-bit count of the gated edges stops at the 8th (`READY_EDGE`). run rises at the 7th
(`RUN_EDGE`), and ready at the falling edge after the 8th, at the start of the amplify phase whose
residue is the first that ready marks. The next stage samples that residue at the 9th counted edge.

The count runs from the first falling edge after the release, so the first marked residue is
sampled 170 ns plus the time from the release to that falling edge, 170 to 190 ns after the release,
and about 191 ns when the first latch misses a release just before a falling edge. Until run rises,
130 to 150 ns after the release, the stage tracks, so the top plates follow vcmi without a break
while the bias comes up (vcmi reaches its level about 85 ns after the release at ss, 85 C). With run
at the 2nd edge the plates met vcmi only in track phases and closed about half their distance to it
in each, and the first marked residue at ss, 85 C was 0.2% of the residue from its final value.

| release of pd | bench | first marked residue sampled after | its distance from the final residue, worst corner |
|---|---|---|---|
| 2 ns before a falling edge, 8 ns after a supply ramp | wake_ramp, +136 mV | 172.0 ns | 0.095 mV at ss, 85 C |
| 50 ps before a rising edge, after pd raised mid-conversion | wake, +100 mV | 180.05 ns | 0.051 mV at ss, 85 C |
| in the middle of a low phase, after a long power-down | wake, +100 mV | 185.0 ns | 0.048 mV at ss, 85 C |
| just before a falling edge, missed there | none | about 191 ns | |

The figures come from `signoff sim signoff/hinres.toml wake` and `wake_ramp` at tt, ss, ff and ss,
85 C, with the amplifier and the bias extracted.

## Testbenches

`benches/logic.py` runs both testbenches in Icarus as the command bench logic, which prints
`failures` (row logic_bench) and `reset_unknowns` (row logic_reset).

`benches/logic_tb.sv` wraps the model with an ideal stage of its own (BETA and OFFSET zero, unequal
trim weights) and checks every step:

- In power-down, every 0.5 ns: bias_en, run, ready and d low, both outputs at vdd, and the gated
  clock still.
- pd released 2, 7, 12 and 17 ns after a rising edge of clk: run at the 7th counted rising edge, and
  ready at the falling edge after the 8th, within 1 ns. The testbench counts a rising edge once pd
  has been low at a falling edge, a rule of its own rather than a copy of the two latches.
- pd raised 4 ns into an amplify phase: everything down 0.1 ns later, and the next wake-up correct.
- Trim codes 0, 127, 85, 102 and 120, so that a swap of any two trim weights moves a residue.
- 24 inputs across the range, 1 mV either side of each threshold, and +-400 mV.
- At every conversion, the code count, the thermometer pattern, the residue and the output common
  mode against the ideal stage to 1 uV, 1 ns and 8 ns into amplify with the input moved in between.

`benches/reset_tb.sv` starts clk at time 0 with every input unknown, raises pd, and counts the output
bits that are X or Z, each bit tested alone because Icarus 13 misjudges `$isunknown` on a
concatenation. It runs once on the RTL and once on the synthesised netlist `build/synth/sequencer.v`,
and covers bias_en, run and ready and the model's d, ready and residue. The model gives a residue
that is not a number while a trim bit is unknown, so an undriven trim pin counts as well.

The planted fault `tests/faults/wake_count.patch` sets `READY_EDGE` to 7. The testbench then fails
once at each of its four wake-ups ("ready rose at 250.00 ns, the falling edge after counted rising
edge 8 after pd fell is at 270.00 ns"), and the reset test still reads 0.

## Flow

`flow/run_flow.sh` runs the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`, platform sky130hd)
on the same RTL, from synthesis with the slang front end to the routed and filled design.
`benches/flow_slack.py` runs it as the command bench flow and reads the flow's own reports.

- Corners slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), both repaired by the flow, with a
  derate of 0.95 early and 1.05 late.
- clk is a 20 ns clock. run must settle 2 ns before the falling edge, because it gates the phase
  generator's clock beside clk, and ready 2 ns before the rising edge at which the next stage
  samples. An earlier SDC held ready to the falling edge, which gave it 28 ns where 18 ns is right.
- pd is asynchronous. It gets no input delay, a 2 ns bound from the pin and no hold check, so that
  no recovery, removal or gating check against clk is timed.
- The clock tree is rooted at the gated clock (`CTS_ARGS`), and the clk net and the five gate
  cells are dont_touch, so clk reaches hold_gate, open_gate and first_gate on bare wire. A first run with the
  flow's default tree put five clock and delay buffers between the clk pin and the gates, which
  would switch with clk in power-down at several uA. The bench now fails if any other cell pin sits
  on the clk net of the routed netlist.

| figure | value | worst path |
|---|---|---|
| setup slack | 0.85 ns | pd to bias_en (the 2 ns bound), slow |
| hold slack | 0.24 ns | release_latch to enable_latch, fast |
| routing and antenna violations | 0 | |

The figures come from `signoff sim signoff/hinres.toml flow`. The same run times the clock-gating
check from enable_latch to first_gate with 9.08 ns of setup at the slow corner and 0.27 ns of hold
at the fast one. The routed sequencer has 32 cells and a four-cell tree behind first_gate, on a
50 um square die. One flow run takes about 3 minutes of CPU.

## Open items

- The RTL's flops reset on a rising edge of pd in simulation, while the kit's flops in the netlist
  reset on its level. With pd high from time zero and no edge (`logic pd = 1'b1` in a testbench),
  run, ready and the count stay unknown in the RTL and the model, and after the release ready stays
  unknown in the RTL and low in the model, while the synthesised netlist resets. The reset test raises pd from unknown to high, as a
  supply ramp with pd high does, so it does not see this. Instancing the kit's flops by hand would
  give the RTL level resets, and was not done.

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
| run | out | starts the phase generator, at the 2nd full rising edge of clk after pd falls |
| ready | out | residue settled, at the falling edge of clk after the 9th full rising edge after pd falls |

## Clock gate

clk keeps running in power-down, so nothing behind the first gate may switch. The gate is three kit
cells instanced by hand and kept through synthesis:

- `open_gate`, a nor2_1 of pd and clk, is high only while clk is low and pd is low.
- `enable_latch`, a dlrtp_1, passes bias_en while `open_gate` is high and is reset by pd.
- `first_gate`, an and2_1 of clk and the latch output, gives the gated clock.

A release of pd while clk is high waits in the latch until clk falls, so the gated clock never rises
with the release, and the count starts at the next rising edge of clk. clk drives the pin next to the output of the
NOR and of the AND gate. With pd high the other input holds the output, and the node between the
stacked devices stays at its rail, so the stage draws 0.0139 uA in power-down at ff, 85 C
(`signoff sim signoff/hinres.toml sleep --corner ff`). The kit's own latch-based gate (dlclkp_1)
gave 0.440 uA in the same run, because its internal inverters switch with clk.

A release less than about 0.5 ns before a rising edge of clk may or may not count that edge, as for
any asynchronous input. At ss, 1.7 V, -40 C a release 347 ps before the edge left the latch
metastable, resolving with a time constant of about 0.7 ns, and the first gated pulse came 6.5 ns
late and 3.55 ns wide (an ngspice bisection of the sequencer's cell netlist, outside CI). Only
run_sync[0] and edge_count[0] change on that pulse, both from a constant D, so such a release
delays run or ready by at most one period and never corrupts the count.

In `spice/phase_gen.spice`, run reaches the a21oi_4 one nand2_1 delay before gated_b falls, so
track_early dips once when run rises while clk is high. A copy of the wake testbench with the phases
saved (outside CI) shows the dip at its worst: track_early falls to 1.18 V at ss and 1.08 V at ff, and
phi1e, lat, phi1 and phi2_b do not move.

## Wake-up count

The run synchroniser is two flops, and run rises at the 2nd gated edge. A 4-bit count stops at the
9th gated edge (`READY_EDGE`), and ready rises at the next falling edge, at the start of the amplify
phase whose residue is the first that ready marks. The next stage samples that residue at the
following rising edge.

The residue is within 0.3 mV of its final value 165 to 172 ns after pd falls at ss, 85 C,
interpolated between the samples of two wake testbenches: 0.349 mV at 160.8 ns and 0.158 mV at
180.8 ns with a release 0.8 ns before a rising edge, and 0.40 mV at 165 ns and 0.18 mV at 185 ns
with the release in the middle of a low phase. A count of
whole periods places ready anywhere within one period, depending on the phase of the release, so
the count is set where that period lies between the settling time and 200 ns:

| ready set at | ready after the release | residue sampled with ready |
|---|---|---|
| 10th rising edge | 180 to 200 ns, and 201.5 ns when a release just misses an edge | from 180 ns |
| falling edge after the 9th rising edge | 170 to 191 ns | from 180 ns |

The first row was the design before. Its worst case, 201.52 ns, was measured at ss, 85 C with pd
released 0.8 ns before a rising edge (a copy of the wake testbench), and at tt the residue had
settled long before ready.

## Testbenches

`benches/logic.py` runs both testbenches in Icarus as the command bench logic, which prints
`failures` (row logic_bench) and `reset_unknowns` (row logic_reset).

`benches/logic_tb.sv` wraps the model with an ideal stage of its own (BETA and OFFSET zero, unequal
trim weights) and checks every step:

- In power-down, every 0.5 ns: bias_en, run, ready and d low, both outputs at vdd, and the gated
  clock still.
- pd released 2, 7, 12 and 17 ns after a rising edge of clk: run at the 2nd full rising edge, and
  ready at the falling edge after the 9th, within 1 ns.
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

The planted fault `tests/faults/wake_count.patch` sets `READY_EDGE` to 8. The testbench then fails
once at each of its four wake-ups ("ready rose at 8950.00 ns, the falling edge after rising edge 9
after pd fell is at 8970.00 ns"), and the reset test still reads 0.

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
- The clock tree is rooted at the gated clock (`CTS_ARGS`), and the clk net and the three gate
  cells are dont_touch, so clk reaches open_gate and first_gate on bare wire. A first run with the
  flow's default tree put five clock and delay buffers between the clk pin and the gates, which
  would switch with clk in power-down at several uA. The bench now fails if any other cell pin sits
  on the clk net of the routed netlist.
- The conb_1 that ties run_sync[0]'s input high gets one free site on each side at every
  legalisation, because the kit's npc.2 rule breaks beside some cells.

| figure | value | worst path |
|---|---|---|
| setup slack | 0.89 ns | pd to bias_en (the 2 ns bound), slow |
| hold slack | 0.20 ns | run_sync[0] to run_sync[1], fast |
| routing and antenna violations | 0 | |

The figures come from the flow bench of the clean-clone CI run on commit bae51ac. The same run
times the clock-gating check from enable_latch to first_gate with 9.05 ns of setup at the slow
corner and 0.28 ns of hold at the fast one. The routed sequencer has 25 cells from the flow's synthesis and a
four-cell tree behind first_gate, on a 50 um square die. One flow run takes about 3 minutes of CPU.

## Open items

- The RTL's flops reset on a rising edge of pd in simulation, while the kit's flops in the netlist
  reset on its level. With pd high from time zero and no edge (`logic pd = 1'b1` in a testbench),
  run, ready and the count stay unknown in the RTL and the model, and after the release ready stays
  unknown in the RTL and low in the model, while the synthesised netlist resets. The reset test raises pd from unknown to high, as a
  supply ramp with pd high does, so it does not see this. Instancing the kit's flops by hand would
  give the RTL level resets, and was not done.

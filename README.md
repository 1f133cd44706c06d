# hinres

hinres is the front residue stage of a 9-bit, 50 MS/s pipelined ADC on SKY130, for the baseband of a
duty-cycled radio receiver. It samples a 600 mV peak-to-peak differential input at a 0.9 V common mode
on a bottom-plate sampled CDAC, resolves 3 bits with one bit of redundancy in seven dynamic
comparators, and amplifies the residue by 4 in an open-loop amplifier whose two cubic terms cancel.
A 7-bit capacitor array trims the stage gain, a bias generator with enable feeds the amplifier, and a
SystemVerilog sequencer runs power-down and wake-up.

The amplifier is the linearized open-loop amplifier of L. Yu, M. Miyahara and A. Matsuzawa, "A 9-bit
1.8 GS/s 44 mW Pipelined ADC Using Linearized Open-Loop Amplifiers" (IEEE JSSC, 2016, Section III-A).
A source-degenerated first stage, whose gain rises with amplitude, drives a common-source second stage,
whose gain falls. The length of the local feedback device M3/M4 sets the loop gain
g_m3 (r_O3 || R_S/2) and so the size of the first stage's cubic term, which is chosen to cancel the
second stage's.

## Block diagram

```
              vrefp vrefn                                   trim[6:0]
                 |    |                                        |
 vinp, vinn --+--|----|--> cdac (7 unit + 2 half slices) --> topp/topn --+--> residue_amp --> voutp, voutn
              |  |    |        ^ phi1, phi2_b, u1..u7, n1..n7   trim_array x2 |      ^ vbp    (0.5 pF each)
              |  +----+--> sub_adc (ladder, 14 samplers, -- up/down --+  top_switch (vcmi)   |
              |                 7 comparators)                       ^ phi1e                 |
              |                 ^ phi1e, lat           d[6:0] <-- q                          |
 clk ---------+--> phase_gen (phi1e, lat, phi1, phi2_b) <-- run --+           bias_gen (vcmi, vbp)
 pd ------------> sequencer (clock gate, wake-up count) ----------+-- bias_en --^
                                                                  +-- ready
```

Each comparator holds the input and its two ladder taps on samplers of its own, which phi1e opens
together with the CDAC's top plates, so the comparators decide on the instant of the input that the
CDAC holds. The residue amplifier and the bias generator are drawn in Magic (`layout/`), and every
whole-stage bench simulates their extracted netlists. `model/hinres.sv` is the stage as a
real-number SystemVerilog model with the amplifier's cubic term, which runs the project's own
sequencer and takes its parameters from block runs at the same corner (`doc/model_design.md`).

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, timing with the rule for
releasing pd, the results with the run behind each figure, the sub-ADC's redundancy budget and the
main curves.

## Results

The figures come from the last `.ci/run` on a clean clone (commit 1829a76), which ran `signoff run`
on every configuration. The residue amplifier and the bias generator are simulated from their
extracted layouts and every other block from its schematic netlist. amp_linearity, amp_stability and
bias_startup simulate the extracted blocks alone, model_sndr is a figure of the model alone, the logic
rows run the RTL, the model and the synthesised netlist in Icarus, and the flow rows come from the
routed sequencer. The datasheet names the netlist and bench behind each figure and lists the
project's own rows.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (1/V^2) | <= 4 | 0.119 | 0.187 | 0.067 | met |
| stage_gain_error (%) | <= 0.39 | 0.132 | 0.132 | 0.124 | met |
| settling (mV at 8 ns) | <= 0.3 | 0.003 | 0.008 | 0.004 | met |
| comparator_offset, sigma of 30 (mV) | <= 10 | 4.95 | | | met |
| wake_up (ns) | <= 200 | 185.0 | 185.0 | 185.0 | met |
| active_power (mW) | <= 5 at tt | 4.25 | | | met |
| sleep_current (uA) | <= 1 at ff, 85 C | | | 0.0145 | met |
| trim_step (%) | <= 0.4 | 0.3960 | 0.3977 | 0.3940 | met, within 2% |
| trim_span (%) | >= 20 | 20.172 | 20.241 | 20.104 | met, within 2% |
| function_typical (mV) | <= 2.3 at tt | 0.522 | | | met |
| function_corners (conversions) | 0 | 0 | 0 | 0 | met |
| amp_stability (deg) | >= 60 | 76.7 | 73.5 | 79.5 | met |
| bias_startup (us) | <= 5 | 0 | 0 | 0 | met |
| model_agreement (mV) | <= 2 | 0.79 | 0.52 | 1.18 | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| flow_setup, flow_hold (ns), flow_routing | >= 0, >= 0, 0 | 0.85, 0.24, 0 | | | met |
| amp_linearity_best, stretch (1/V^2) | <= 1 at tt | 0.119 | | | met |
| model_sndr, stretch (dB) | >= 50 | 51.37 | 51.75 | 50.93 | met |
| wake_up_power_up, own row (ns) | <= 200 | 172.0 | 172.0 | 172.0 | met |
| wake_up_at_edge, own row (ns) | <= 200 | 180.05 | 180.05 | 180.05 | met |
| amp_offset, own row, 3 sigma of 30 (mV) | <= 7 | 17.9 | | | open |

The drawn blocks pass DRC, LVS and extraction in their own configurations, and the four planted
faults (a short feedback length and a moved ladder tap in the circuits, a dropped contact in the
amplifier's layout, and an early wake-up count in the sequencer) each fail their row.

- The amplifier's input-referred offset, 17.9 mV at 3 sigma against 7 mV, is the one row that stays
  open. Five attempts with up to four times the area of every matched pair reach at best 14.2 mV
  (`doc/amp_design.md`).
- The sequencer counts from the first falling edge of clk after pd falls, so at any phase of the
  release the first residue that ready marks is sampled 170 to 190 ns later. The stage tracks until
  130 to 150 ns after the release, so the top plates follow vcmi while the bias comes up, and native
  switches hold the plates at vrefp in power-down, so the stage wakes alike after power-up, after a
  long power-down and after pd raised mid-conversion (`doc/sequencer_design.md`).
- `signoff/pending` holds the open items: the five drawn blocks that the lock asks for and that are
  not built (CDAC, comparator, sampler, top switch, trim array), the offset row, the trim rows' 2%
  margin at the crossings, the amplifier's noise and the input capacitance against the plan, the
  phase generator's timing with the kit cells' extracted parasitics, the RTL's reset on an edge of pd
  in simulation, and CI time.

## Sign-off and tests

The project needs the `signoff` command, which judges every row of the specification at the typical,
slow and fast corners, and the drawn blocks' DRC, LVS and extraction. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

```
make            # netlists, layouts, the synthesised sequencer, and the function bench at tt with its residue table
make test       # the project's own tests, signoff run on each configuration in signoff/, then the datasheet's plots
make plots      # the datasheet's plots from the last signoff run in build/signoff/hinres
make crossings  # each block's shortest bench at the crossed corners, outside CI (doc/crossings.md)
```

`.ci/run` installs what it needs and calls `make test`. The tools come from the machine image:
ngspice 45, xschem 3.4, Magic, Netgen, Yosys with read_slang, Icarus Verilog 13, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the image's Python with the klayout module (`$PYTHON_EXE`),
and the sky130A PDK under `$PDK_ROOT`. pytest, numpy and matplotlib come from the Python package
index.

The last `.ci/run` on a clean clone with an empty HOME (commit 1829a76) took 1712 s, about 29 minutes,
on 8 cores, and exited 0. The results above and the datasheet's plots come from it. `make test`
prints each configuration's wall and CPU time:

| configuration | wall (s) | CPU, user (s) | verdict |
|---|---|---|---|
| `signoff/bias_gen.toml` | 8 | 28 | SIGNOFF PASS |
| `signoff/hinres.toml` | 1662 (421 of it the faults check) | 10447 | SIGNOFF OPEN, only items of `signoff/pending` failing |
| `signoff/residue_amp.toml` | 23 | 64 | SIGNOFF PASS |

That is 176 CPU minutes of user time in sign-off. One 621 ns whole-stage run took about 400 s of
CPU on this machine, so the wake_ramp bench (four runs of 341 ns) adds about 15 CPU minutes and the
wake bench's second release about 9, by that rate. The clean-clone run on commit f453e9e, without
them, took 4628 s and 444 CPU minutes, and earlier notes give about 21 s of CPU per whole-stage
conversion against about 13 s here. Why the totals differ this much between
runs was not measured, so CI time stays open in `signoff/pending` (`doc/design_failures.md`, CI over
its 30 minutes).

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hinres.toml` | models | every row of the stage, with the amplifier and the bias extracted, the model bench, the fast-input bench, the logic testbench, the flow, and the short feedback-length, ladder-tap and wake-count faults |
| `signoff/residue_amp.toml` | analog | the drawn amplifier: DRC, LVS, extraction, amp_linearity, and the dropped R_S contact fault |
| `signoff/bias_gen.toml` | analog | the drawn bias generator: DRC, LVS, extraction and bias_startup |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, with `xschem/draw/arrays.py` writing the capacitor-array schematics (the amplifier and the bias are drawn by hand) |
| `layout/` | one Magic script per drawn block; `make layout` writes `build/layout/CELL.gds` |
| `spice/` | composition above the leaf cells (`cdac`, `sub_adc`, `hinres`) and the phase generator of kit cells |
| `rtl/` | the sequencer and its synthesis to kit cells |
| `flow/` | the sequencer through the kit's stock OpenROAD flow |
| `model/` | the real-number model of the stage |
| `benches/` | ngspice decks, the model's and the sequencer's testbenches, and the measurements they use |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the crossed corners, a configuration that `make crossings` runs outside CI |
| `tests/` | the project's own tests, with `tests/cases`, `tests/fixtures` and `tests/faults` |
| `doc/` | the datasheet with its plots and `doc/plots.py`, design notes, the design review table and notes on design failures |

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
              |  +----+--> sub_adc (ladder, 7 comparators) -- up/down --+  top_switch (vcmi)   |
              |                 ^ lat                  d[6:0] <-- q       ^ phi1e      |
 clk ---------+--> phase_gen (phi1e, lat, phi1, phi2_b) <-- run --+           bias_gen (vcmi, vbp)
 pd ------------> sequencer (first clock gate, wake-up count) ---+-- bias_en --^
                                                                 +-- ready
```

The comparators latch on lat, which leaves the same node as phi1e, so the comparators and the top
plates sample together. Each comparator's up and down outputs stay low until it decides, and they,
not the held code, select the reference of its two CDAC slices, so the DAC never acts on the
previous conversion's decision. The residue amplifier and the bias generator are drawn in Magic
(`layout/`), and every whole-stage bench simulates their extracted netlists.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| vinp, vinn | in | 0.9 V +- 150 mV each | input, about 5 pF each while tracking |
| vrefp, vrefn | in | 1.05 V, 0.75 V | DAC and ladder references |
| clk | in | CMOS, 50 MHz, 50% | high is track, the falling edge samples |
| pd | in | CMOS, asynchronous | high is power-down, released while clk is low |
| trim[6:0] | in | CMOS, static | stage-gain trim, 127 is the lowest gain |
| voutp, voutn | out | about 0.9 V +- 150 mV | residue, voutp - voutn = 4 (Vin - Vdac), valid at the end of amplify |
| d[6:0] | out | CMOS | thermometer code, valid during amplify |
| ready | out | CMOS | high from the 9th rising clock edge after pd falls |

## Results

All figures come from the schematic netlists (no layout is drawn yet), from the full sign-off run
`signoff run signoff/hinres.toml` of this commit's design on the development machine, except the trim
rows, which come from `signoff sim signoff/hinres.toml trim --corner C` after the bench's solver
tolerances were tightened. CI repeats the full run at every landing and prints its own table.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (1/V^2) | <= 4 | 0.124 | 0.133 | 0.0083 | schematic | met |
| amp_linearity_best, stretch (1/V^2) | <= 1 at tt | 0.124 | | | schematic | met |
| stage_gain_error (%) | <= 0.39 | 0.143 | 0.071 | 0.074 | schematic | met |
| settling (mV at 8 ns) | <= 0.3 | 0.016 | 0.039 | 0.0047 | schematic | met |
| comparator_offset, sigma of 30 (mV) | <= 10 | 4.76 | | | schematic | met |
| wake_up (ns) | <= 200 | 165.5 | 205 | 165.4 | schematic | open at ss |
| active_power (mW) | <= 5 at tt | 3.82 | | | schematic | met |
| sleep_current (uA) | <= 1 at ff | | | 0.955 | schematic | met |
| trim_step (%) | <= 0.4 | 0.3942 | 0.3962 | 0.3919 | schematic | met |
| trim_span (%) | >= 20 | 20.105 | 20.179 | 20.023 | schematic | met |
| function_typical (mV) | <= 2.3 at tt | 0.839 | | | schematic | met |
| function_corners (conversions) | 0 | 0 | 0 | 0 | schematic | met |
| amp_stability (deg) | >= 60 | 88.3 | 86.5 | 89.8 | schematic | met |
| bias_startup (us) | <= 5 | 0 | 0 | 0 | schematic | met |
| output_common_mode, own row (mV) | <= 100 | 28.7 | 69.8 | 11.4 | schematic | met |
| bias_cm_stability, own row (deg) | >= 60 | 66.3 | 62.2 | 67.8 | schematic | met |
| vcmi_buffer_stability, own row (deg) | >= 60 | 66.8 | 72.5 | 66.1 | schematic | met |
| model_agreement, model_sndr (stretch) | <= 2 mV, >= 50 dB | | | | | model not built |
| logic_bench, logic_reset | 0, 0 | | | | | bench not built |
| flow_setup, flow_hold, flow_routing | >= 0, >= 0, 0 | | | | | flow not built |

The output common mode from the function bench is 0.871 to 0.872 V at tt, 0.828 to 0.830 V at ss and
0.889 V at ff, against (vrefp + vrefn)/2 = 0.9 V. The function bench's worst residue error is 0.84 mV
at tt, 4.64 mV at ss and 2.39 mV at ff, all with the tt trim code 57. Only tt is bound by
function_typical. At ss and ff the stage_gain search picks that corner's own code.

sleep_current has 4.5% of margin. The power-down current has not been broken down by block yet. The
CDAC switch drivers' 0.15 um pfets are the likely main part (see `doc/cdac_design.md`).

bias_startup reads 0 because the bias current follows vdd during the 10 us ramp and is already within
1% of its final value when the ramp ends. That run took 1122 s of wall time on 8 cores. The check of `.ci/run` on a clean clone, with an empty HOME, took 939 s in all, 924 s of it for `signoff run`, and ended SIGNOFF OPEN.

Open items are listed in `signoff/pending`: the wake-up row at ss, and the parts that are not built
yet (the real-number model, the logic bench and reset test, the sequencer's flow, the layouts of the
amplifier and the bias, three of the four planted faults, and the datasheet).

## Sign-off and tests

The project needs the `signoff` command, which judges every row of the specification at the typical,
slow and fast corners, and the drawn blocks' DRC, LVS and extraction. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

```
make            # netlists, layouts, the synthesised sequencer, and the function bench at tt with its residue table
make test       # the project's own tests, then signoff run on each configuration in signoff/
make crossings  # each block's shortest bench at the crossed corners, outside CI (doc/crossings.md)
```

`.ci/run` installs what it needs and calls `make test`. The tools come from the machine image:
ngspice 45, xschem 3.4, Magic, Netgen, Yosys with read_slang, and the sky130A PDK under `$PDK_ROOT`.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hinres.toml` | models | every row of the stage, with the amplifier and the bias extracted |
| `signoff/residue_amp.toml` | analog | the drawn amplifier: DRC, LVS, extraction, amp_linearity, and the dropped R_S contact fault |
| `signoff/bias_gen.toml` | analog | the drawn bias generator: DRC, LVS, extraction and bias_startup |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, with `xschem/draw/arrays.py` writing the capacitor-array schematics (the amplifier and the bias are drawn by hand) |
| `layout/` | one Magic script per drawn block; `make layout` writes `build/layout/CELL.gds` |
| `spice/` | composition above the leaf cells (`cdac`, `sub_adc`, `hinres`) and the phase generator of kit cells |
| `rtl/` | the sequencer and its synthesis to kit cells |
| `benches/` | ngspice decks and the measurements they use |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the crossed corners, a configuration that `make crossings` runs outside CI |
| `tests/` | the project's own tests, with `tests/cases`, `tests/fixtures` and `tests/faults` |
| `doc/` | design notes, layout pictures, the design review table and notes on design failures |

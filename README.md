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
 pd ------------> sequencer (first clock gate, wake-up count) ---+-- bias_en --^
                                                                 +-- ready
```

Each comparator holds the input and its two ladder taps on samplers of its own, which phi1e opens
together with the CDAC's top plates. The samplers follow the input with the CDAC's own tracking lag,
and lat follows phi1e through three inverters, so the comparators decide on the instant of the input
that the CDAC holds and their channel charge never reaches the CDAC. Each comparator's up and down
outputs stay low until it decides, and they, not the held code, select the reference of its two CDAC
slices, so the DAC never acts on the previous conversion's decision. The residue amplifier and the
bias generator are drawn in Magic (`layout/`), and every whole-stage bench simulates their extracted
netlists.

`model/hinres.sv` is the stage as a real-number SystemVerilog model with the amplifier's cubic term. It
runs the project's own sequencer, decides on ideal thresholds, and takes its gain, cubic term, offset,
trim attenuation and noise from block runs at the same corner (`doc/model_design.md`).

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| vinp, vinn | in | 0.9 V +- 150 mV each | input, 6.55 pF each while tracking (5 MHz, tt) |
| vrefp, vrefn | in | 1.05 V, 0.75 V | DAC and ladder references |
| clk | in | CMOS, 50 MHz, 50% | high is track, the falling edge samples |
| pd | in | CMOS, asynchronous | high is power-down, released while clk is low |
| trim[6:0] | in | CMOS, static | stage-gain trim, 127 is the lowest gain |
| voutp, voutn | out | about 0.9 V +- 150 mV | residue, voutp - voutn = 4 (Vin - Vdac), valid at the end of amplify |
| d[6:0] | out | CMOS | thermometer code, valid during amplify |
| ready | out | CMOS | high from the 10th rising clock edge after pd falls |

## Results

The figures come from the last `.ci/run` on a clean clone (commit 26d1285), which ran `signoff run` on
every configuration of this design, with the residue amplifier and the bias generator extracted from
their layouts and every other block on its schematic netlist ("mixed" below). The rows marked extracted
simulate only the two drawn blocks, and model_sndr is a figure of the model alone. CI repeats the whole
run at every landing and prints its own table.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (1/V^2) | <= 4 | 0.119 | 0.187 | 0.067 | extracted | met |
| amp_linearity_best, stretch (1/V^2) | <= 1 at tt | 0.119 | | | extracted | met |
| stage_gain_error (%) | <= 0.39 | 0.165 (code 39) | 0.176 (code 25) | 0.156 (code 47) | mixed | met |
| settling (mV at 8 ns) | <= 0.3 | 0.003 | 0.008 | 0.004 | mixed | met |
| comparator_offset, sigma of 30 (mV) | <= 10 | 4.95 | | | schematic | met |
| wake_up (ns) | <= 200 | 185.5 | 185.7 | 185.4 | mixed | met |
| active_power (mW) | <= 5 at tt | 4.24 | | | mixed | met |
| sleep_current (uA) | <= 1 at ff | | | 0.0140 | mixed | met |
| trim_step (%) | <= 0.4 | 0.3962 | 0.3979 | 0.3943 | schematic | met, within 2% |
| trim_span (%) | >= 20 | 20.182 | 20.249 | 20.115 | schematic | met, within 2% |
| function_typical (mV) | <= 2.3 at tt | 0.466 | | | mixed | met |
| function_corners (conversions) | 0 | 0 | 0 | 0 | mixed | met |
| amp_stability (deg) | >= 60 | 76.7 | 73.5 | 79.5 | extracted | met |
| bias_startup (us) | <= 5 | 0 | 0 | 0 | extracted | met |
| output_common_mode, own row (mV) | <= 100 | 29.5 | 50.2 | 28.3 | mixed | met |
| bias_cm_stability, own row (deg) | >= 60 | 70.2 | 68.7 | 71.4 | extracted | met |
| vcmi_buffer_stability, own row (deg) | >= 60 | 75.9 | 78.2 | 75.6 | extracted | met |
| subadc_threshold, own row (mV) | <= 10 | 3.63 | 3.67 | 2.71 | mixed | met |
| comparator_offset_budget, own row, sigma (mV) | <= 6 | 4.95 | | | schematic | met |
| phi2_delay, own row (ns) | <= 2.0 | 1.18 | 1.64 | 0.97 | mixed | met |
| aperture_skew, own row (ns) | <= 0.1 | 0.037 | 0.040 | 0.035 | mixed | met |
| latch_after_sampling, own row (ns) | >= 0 | 0.246 | 0.350 | 0.197 | mixed | met |
| fast_input_residue, own row (mV) | <= 187 | 155.0 | 151.3 | 147.4 | mixed | met |
| trim_step_mismatch, own row, 20 samples (%) | <= 0.4 | 0.3973 worst | | | schematic | met |
| amp_linearity_mismatch, own row, 30 samples (1/V^2) | <= 4 | 0.754 worst | | | extracted | met |
| amp_offset, own row, 3 sigma of 30 (mV) | <= 7 | 17.9 | | | extracted | open |
| settling_ss_hot, own row (mV) | <= 0.3 | | 0.022 at 85 C | | mixed | met |
| wake_up_ss_hot, own row (ns) | <= 200 | | 185.7 at 85 C | | mixed | met |
| subadc_threshold_ss_hot, own row (mV) | <= 10 | | 2.66 at 85 C | | mixed | met |
| bias_cm_stability_ff_cold, own row (deg) | >= 60 | | | 68.7 at -40 C | extracted | met |
| trim_step_ss_hot, own row (%) | <= 0.4 | | 0.3971 at 85 C | | schematic | met, within 2% |
| trim_span_ff_low_supply, own row (%) | >= 20 | | | 20.113 at 1.7 V | schematic | met, within 2% |

| model_agreement (mV) | <= 2 | 0.79 | 0.52 | 1.18 | mixed | met |
| model_sndr, stretch (dB) | >= 50 | 51.43 | 51.69 | 51.20 | model | met |
| logic_bench, logic_reset | 0, 0 | | | | | bench not built |
| flow_setup, flow_hold, flow_routing | >= 0, >= 0, 0 | | | | | flow not built |

The drawn blocks' own configurations pass DRC, LVS and extraction, and their rows hold on the
extracted netlists: amp_linearity 0.107, 0.163 and 0.070 (`signoff sim signoff/residue_amp.toml
amp_dc`) and bias_startup 0 us at every corner (`signoff sim signoff/bias_gen.toml startup`). The
amplifier measures 39.3 x 63.7 um and the bias generator 124 x 205 um.

- ready rises at the 10th rising clock edge after pd falls, so wake_up is about 185.5 ns at every
  corner. The bias generator's follower now has its own replica and a tail mirrored from vbp, so it
  no longer kicks the common-mode loop at wake-up (`doc/bias_design.md`). At ss, 85 C the residue is
  0.40 mV off at the 9th edge and 0.18 mV at the 10th.
- The amplifier's input-referred offset is 17.9 mV at 3 sigma over 30 samples in the CI run (26.6 mV
  with the earlier bias generator), against the 7 mV that the redundancy leaves after the sub-ADC.
  Five attempts with up to four times the area of every matched pair reach at best 14.2 mV, and only
  an offset trim is left (`doc/amp_design.md`). The row stays open.
- A 0.41 pF MIM capacitor across R_S cancels the amplifier's output pole, which made settling miss at
  the hot, high-resistance crossings.
- Every comparator holds its input and taps on samplers of its own (`doc/sub_adc_design.md`). Before
  them, the comparators' channel charge reached the CDAC's sample, which put an error that followed
  the DAC level into every residue (1.92 mV at codes 0 and 7 at tt), and every threshold sat outward,
  by up to 9.6 mV at ss and 11.60 mV at the ff_high_rc crossing. With them, function_typical is
  0.466 mV at tt with no trend across codes, and every threshold lies within 3.73 mV of nominal at
  the locked corners and at every crossing (`signoff sim signoff/hinres.toml thresholds`,
  `signoff sim crossings/hinres.toml thresholds`, both outside CI).
- A coherent full-scale sine at 23.4375 MHz gives a largest residue of 155.0, 151.3 and 147.4 mV at
  tt, ss and ff, scaled to a stage gain of 4, against 150 mV for an ideal sub-ADC and 255 to 283 mV
  before the samplers (`signoff sim signoff/hinres.toml fast_input`). The redundancy budget with its measured terms reaches at most 273 mV at 3 sigma against
  the next stage's 300 mV (`doc/sub_adc_design.md`, Redundancy budget).
- The model's residue agrees with the transistors' to 0.79, 0.52 and 1.18 mV at tt, ss and ff along
  the ramp, and to 0.66 to 1.48 mV at the crossings, against 2 mV, with no code differences. What is left is mostly a gain term of 0.3 to 0.7%,
  the amplifier working a few millivolts below vcmi in amplify (`doc/model_design.md`).
- The samplers add 1.79 pF to each input pin, which carries 6.55 pF while tracking against about
  5 pF in the plan's port table. Three smaller samplers reach at best 5.71 pF and lose the lag
  match, so this stands in `signoff/pending` (input_capacitance).
- The model's noise is an estimate, because ngspice has no periodic noise analysis: 469 uV rms at the
  stage input at tt, nearly all of it the amplifier's (372 uV at its input from `.noise`, about four
  times the plan's 120 uV budget), and 48 uV of kT/C. The model's SNDR with an ideal 7-bit back end is
  51.2 dB or more at every corner, against the 50 dB stretch row.
- The output common mode is about 0.871 V at tt and ff and 0.850 V at ss, against
  (vrefp + vrefn)/2 = 0.9 V.
- The trim rows hold at every corner and crossing, but within 2% of their limits everywhere, because
  the window of x = Ct/C0 is only +-0.99% wide. The metal estimates of the arrays follow the kit's
  field-oxide factor, and the trim cells share one metal3 plate (`doc/cdac_design.md`).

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

The last `.ci/run` on a clean clone with an empty HOME (commit 26d1285) took 5255 s, about 88 minutes,
on 8 cores with no other run on the machine, and exited 0. `make test` prints each configuration's
wall and CPU time:

| configuration | wall (s) | CPU, user (s) | verdict |
|---|---|---|---|
| `signoff/bias_gen.toml` | 19 | 63 | SIGNOFF PASS |
| `signoff/hinres.toml` | 5107 (1171 of it the faults check) | 31887 | SIGNOFF OPEN, only items of `signoff/pending` failing |
| `signoff/residue_amp.toml` | 105 | 274 | SIGNOFF PASS |

The run before the samplers (commit d7b81ed) took 3202 s and 357 CPU minutes. The samplers, the
fast-input bench at three corners and the ladder-tap fault, which the faults check now runs to the
end because model_agreement holds on the clean design, brought it to 537 CPU minutes of user time.
How much of the rise each of them takes was not measured. CI is over its 30 minute aim and inside its
120 minute limit with 32 minutes to spare, so CI time is open in `signoff/pending`
(`doc/design_failures.md`, CI over its 30 minutes).

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hinres.toml` | models | every row of the stage, with the amplifier and the bias extracted, the model bench, the fast-input bench, the short feedback-length fault and the ladder-tap fault |
| `signoff/residue_amp.toml` | analog | the drawn amplifier: DRC, LVS, extraction, amp_linearity, and the dropped R_S contact fault |
| `signoff/bias_gen.toml` | analog | the drawn bias generator: DRC, LVS, extraction and bias_startup |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, with `xschem/draw/arrays.py` writing the capacitor-array schematics (the amplifier and the bias are drawn by hand) |
| `layout/` | one Magic script per drawn block; `make layout` writes `build/layout/CELL.gds` |
| `spice/` | composition above the leaf cells (`cdac`, `sub_adc`, `hinres`) and the phase generator of kit cells |
| `rtl/` | the sequencer and its synthesis to kit cells |
| `model/` | the real-number model of the stage |
| `benches/` | ngspice decks, the model's testbench, and the measurements they use |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the crossed corners, a configuration that `make crossings` runs outside CI |
| `tests/` | the project's own tests, with `tests/cases`, `tests/fixtures` and `tests/faults` |
| `doc/` | design notes, layout pictures, the design review table and notes on design failures |

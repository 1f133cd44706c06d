# hinres datasheet

hinres is the front residue stage of a 9-bit, 50 MS/s pipelined ADC on SKY130. It samples a
600 mV peak-to-peak differential input at a 0.9 V common mode, resolves 3 bits with one bit of
redundancy, and drives the residue, amplified by 4, into the next stage. It runs from one 1.7 to
1.9 V supply over -40 to 85 C, has a power-down pin, and raises ready once its residue has settled
after a wake-up.

The residue amplifier is open-loop. Its source-degenerated first stage has a gain that rises with
amplitude and its common-source second stage a gain that falls, and the length of the first stage's
local feedback device sets the first stage's cubic term so that the two cancel. This is the
linearized open-loop amplifier of L. Yu, M. Miyahara and A. Matsuzawa, "A 9-bit 1.8 GS/s 44 mW
Pipelined ADC Using Linearized Open-Loop Amplifiers" (IEEE JSSC, 2016, Section III-A). The stage
reaches |beta/alpha| of 0.07 to 0.19 1/V^2 over +-50 mV at the amplifier input, against 4, with no
digital correction.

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

| block | what it is | source |
|---|---|---|
| cdac | bottom-plate sampled, 224 MIM units of 3 x 3 um per side, Vdac = (D - 3.5) x Vref / 4 | `xschem/cdac_slice.sch`, `spice/cdac.spice` |
| trim_array | 7 binary bits of MIM units on each top plate, 127 is the lowest gain | `xschem/trim_array.sch` |
| sub_adc | resistor ladder, 7 dynamic comparators, each with its own input and tap samplers | `xschem/comparator.sch`, `xschem/sampler.sch`, `spice/sub_adc.spice` |
| residue_amp | the linearized open-loop amplifier, laid out | `xschem/residue_amp.sch`, `layout/residue_amp.tcl` |
| bias_gen | bias and top-plate common mode vcmi, with enable, laid out | `xschem/bias_gen.sch`, `layout/bias_gen.tcl` |
| phase_gen | non-overlapping phases from clk, kit cells | `spice/phase_gen.spice` |
| sequencer | clock gate and wake-up count, synthesised to kit cells | `rtl/sequencer.sv` |

`model/hinres.sv` is the stage as a real-number SystemVerilog model. It runs the same sequencer,
decides on ideal thresholds, and takes its gain, cubic term, offset, trim attenuation and noise from
block runs at the same corner.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| vinp, vinn | in | 0.9 V +- 150 mV each | input, 6.55 pF each while tracking (5 MHz, tt) |
| vrefp, vrefn | in | 1.05 V, 0.75 V | DAC and ladder references |
| clk | in | CMOS, 50 MHz, 50% | high is track, the falling edge samples |
| pd | in | CMOS, asynchronous | high is power-down, must be high while vdd ramps |
| trim[6:0] | in | CMOS, static | stage-gain trim, 127 is the lowest gain |
| voutp, voutn | out | about 0.87 V +- 150 mV | residue, voutp - voutn = 4 (Vin - Vdac), valid at the end of amplify, 0.5 pF per side |
| d[6:0] | out | CMOS | thermometer code of the conversion, valid during amplify |
| ready | out | CMOS | high from the falling edge of clk after the 8th counted rising edge after pd falls (Power-down and wake-up) |

The trim code is chosen in place, from the measured stage gain, at the supply and temperature of
use. It holds the gain only there, so it must be chosen again when the temperature moves.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| input | 600 mV peak-to-peak differential at 0.9 V, through 25 ohm per side |
| references | 1.05 and 0.75 V, through 10 ohm each |
| clk and pd | 50 ohm source, 200 ps edges |
| load | 0.5 pF on each residue output |

Every figure below is judged at three corners of process, supply and temperature, and a few rows
at the crossings of the table in `doc/crossings.md`.

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss | slow | 1.7 V | -40 C | high, high |
| ff | fast | 1.9 V | 85 C | low, low |

## Timing

One period is 20 ns. While clk is high the stage tracks: the bottom plates follow the input, the
top plates sit on vcmi, and every comparator's samplers follow the input and its two ladder taps
with the CDAC's own tracking lag (0.44 ns at tt). The falling edge of clk is the sampling instant.

| event after the falling edge of clk | tt | ss | ff | row |
|---|---|---|---|---|
| top plates and sub-ADC samplers open (phi1e), largest skew between them | 0.037 ns | 0.040 ns | 0.035 ns | aperture_skew, at most 0.1 ns |
| lat rises after the last sampler has opened | 0.246 ns | 0.350 ns | 0.197 ns | latch_after_sampling, at least 0 |
| DAC phase phi2 starts | 1.18 ns | 1.64 ns | 0.97 ns | phi2_delay, at most 2.0 ns |
| residue within 0.1% of 300 mV | 8 ns into amplify | | | settling |

These times come from the kit cells' netlists, without junction areas or wire loads. With the cells'
extracted parasitics phi2 starts later, and at ss it fails the 2.0 ns of phi2_delay, so amplify there
is shorter than 8 ns.

The code d is valid during amplify, and the residue at the end of it, when the next stage samples
at the rising edge of clk.

### Power-down and wake-up

pd high stops the stage at its first clock gates, opens the ladder and holds every node of the
amplifier, while clk keeps running. Nothing toggles behind those gates, so the stage draws
0.0145 uA at ff, 85 C. bias_en follows pd at once, so the bias starts as soon as pd falls.

In power-down the stage tracks, and two native switches hold both top plates at vrefp, with vcmi
through the plate paths. vrefp is about 0.1 V under vcmi's working level, so wake-up moves the plates
little. The natives pass vrefp at every corner and bring the plates to within 20 mV of it about 8 ns
after the end of a supply ramp or after pd rises in a conversion, so the stage wakes from the same
state after power-up, after a long power-down and after pd raised mid-conversion. pd may be released
at any time after vdd has settled.

The sequencer's clock gate is an AND gate whose enable is bias_en passed by a latch open while clk is
high and then by one open while clk is low. The enable therefore changes only just after a falling
edge of clk, and the count starts at the first rising edge after the first falling edge that follows
the release, 10 to 30 ns after it. The stage keeps tracking until run rises at the 7th counted edge,
130 to 150 ns after the release, so the top plates follow vcmi without a break while the bias comes
up. ready rises at the falling edge after the 8th, and the residue sampled at the 9th counted edge is
the first that it marks. Every later residue is settled too.

The wake-up is the time from the fall of pd to the sampling edge of the first residue that ready
marks, which must then be within 0.3 mV of the residue's final value. It is 170 ns plus the time
from the release to the next falling edge of clk, so 170 to 190 ns at any phase, and about 191 ns for
a release within about 1 ns before a falling edge that the first latch catches only at the next one.

| release of pd, and the state it leaves | bench, residue | wake-up | first marked residue from its final value |
|---|---|---|---|
| 2 ns before a falling edge, 8 ns after vdd, the references, the inputs and trim ramp from 0 V in 20 ns with pd high | wake_ramp, +136 mV | 172.0 ns | 0.095 mV at ss, 85 C, 0.022 mV or less elsewhere |
| 50 ps before a rising edge, after pd raised for 45 ns in the middle of an amplify phase | wake, +100 mV | 180.05 ns | 0.051 mV at ss, 85 C, 0.010 mV or less elsewhere |
| in the middle of a low phase, after a long power-down (operating point with pd high) | wake, +100 mV | 185.0 ns | 0.048 mV at ss, 85 C, 0.010 mV or less elsewhere |

The figures hold at tt, ss, ff and ss, 85 C in the clean-clone CI run on commit 1829a76 (benches
wake and wake_ramp, with the amplifier and the bias extracted and every other block on its
schematic), and at the five crossed corners (`doc/crossings.md`). The
first residues after a release are off in proportion to the residue, because the amplifier's gain
follows the top plates' common mode.

pd is asynchronous and may be released at any phase of clk. A first latch left metastable by a
release next to a falling edge resolves during the low phase, 10 ns before the AND gate passes clk,
so every gated pulse is whole and such a release delays run and ready by one period at most.

pd raised in the middle of a conversion powers the stage down at once: run, ready and d fall, the
residue outputs go to vdd, and the next wake-up starts from a count of zero. The logic testbench
checks each of these cases on the model (`doc/sequencer_design.md`).

## Results

Every figure below comes from the clean-clone `.ci/run` on commit 1829a76, which ran `signoff run`
on each configuration. The bench column names the bench whose run made the figure, and its logs
stay in `build/signoff/hinres/spec/BENCH/CORNER/`. In the netlist column, extracted means the
residue amplifier (and, where it takes part, the bias generator) from their extracted layouts alone,
mixed means those two extracted with every other block on its schematic netlist, and the logic rows
run the RTL, the synthesised netlist or the routed sequencer.

| row | limit | tt | ss | ff | netlist | bench | status |
|---|---|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (1/V^2) | <= 4 | 0.119 | 0.187 | 0.067 | extracted | amp_dc | met |
| amp_linearity_best, stretch (1/V^2) | <= 1 at tt | 0.119 | | | extracted | amp_dc | met |
| stage_gain_error (%) | <= 0.39 | 0.132 (code 38) | 0.132 (code 25) | 0.124 (code 46) | mixed | stage_gain | met |
| settling (mV at 8 ns) | <= 0.3 | 0.003 | 0.008 | 0.004 | mixed | settle | met |
| comparator_offset, sigma of 30 (mV) | <= 10 | 4.95 | | | schematic | comp_offset | met |
| wake_up (ns) | <= 200 | 185.0 | 185.0 | 185.0 | mixed | wake | met |
| active_power (mW) | <= 5 at tt | 4.25 | | | mixed | power | met |
| sleep_current (uA) | <= 1 at ff, 85 C | | | 0.0145 | mixed | sleep | met |
| trim_step (%) | <= 0.4 | 0.3960 | 0.3977 | 0.3940 | schematic | trim | met, within 2% |
| trim_span (%) | >= 20 | 20.172 | 20.241 | 20.104 | schematic | trim | met, within 2% |
| function_typical (mV) | <= 2.3 at tt | 0.522 | | | mixed | function | met |
| function_corners (conversions) | 0 | 0 | 0 | 0 | mixed | function | met |
| amp_stability (deg) | >= 60 | 76.7 | 73.5 | 79.5 | extracted | amp_loop | met |
| bias_startup (us) | <= 5 | 0 | 0 | 0 | extracted | startup | met |
| model_agreement (mV) | <= 2 | 0.79 | 0.52 | 1.18 | mixed and model | model | met |
| model_sndr, stretch (dB) | >= 50 | 51.37 | 51.75 | 50.93 | model | model | met |
| logic_bench (failed checks) | 0 | 0 of 47949 | | | RTL and model | logic | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL and synthesised netlist | logic | met |
| flow_setup (ns) | >= 0 | 0.85, slow and fast | | | routed | flow | met |
| flow_hold (ns) | >= 0 | 0.24, slow and fast | | | routed | flow | met |
| flow_routing (violations) | 0 | 0 | | | routed | flow | met |
| amp_offset, own row, 3 sigma of 30 (mV) | <= 7 | 17.9 | | | extracted | amp_dc | open |

The project's own rows hold as well, from the same run:

| own row | limit | tt | ss | ff | netlist | bench |
|---|---|---|---|---|---|---|
| subadc_threshold (mV) | <= 10 | 3.63 | 3.67 | 2.71 | mixed | thresholds |
| fast_input_residue (mV) | <= 187 | 155.0 | 151.3 | 147.4 | mixed | fast_input |
| phi2_delay (ns) | <= 2.0 | 1.18 | 1.64, failing at ss with the kit cells' extracted parasitics | 0.97 | mixed | settle |
| aperture_skew (ns) | <= 0.1 | 0.037 | 0.040 | 0.035 | mixed | settle |
| latch_after_sampling (ns) | >= 0 | 0.246 | 0.350 | 0.197 | mixed | settle |
| output_common_mode (mV from 0.9 V) | <= 100 | 29.5 | 50.2 | 28.3 | mixed | settle |
| bias_cm_stability (deg) | >= 60 | 70.2 | 68.7 | 71.4 | extracted | amp_loop |
| vcmi_buffer_stability (deg) | >= 60 | 75.9 | 78.2 | 75.6 | extracted | amp_loop |
| comparator_offset_budget, sigma (mV) | <= 6 | 4.95 | | | schematic | comp_offset |
| trim_step_mismatch, worst of 20 (%) | <= 0.4 | 0.3971 | | | schematic | trim |
| amp_linearity_mismatch, worst of 30 (1/V^2) | <= 4 | 0.754 | | | extracted | amp_dc |
| subadc_threshold_ss_hot (mV) | <= 10 | | 2.66 at 85 C | | mixed | thresholds |
| wake_up_ss_hot (ns) | <= 200 | | 185.0 at 85 C | | mixed | wake |
| wake_up_at_edge (ns) | <= 200 | 180.05 | 180.05 | 180.05 | mixed | wake |
| wake_up_power_up (ns) | <= 200 | 172.0 | 172.0 | 172.0 | mixed | wake_ramp |
| wake_up_power_up_ss_hot (ns) | <= 200 | | 172.0 at 85 C | | mixed | wake_ramp |
| settling_ss_hot (mV) | <= 0.3 | | 0.022 at 85 C | | mixed | settle |
| bias_cm_stability_ff_cold (deg) | >= 60 | | | 68.7 at -40 C | extracted | amp_loop |
| trim_step_ss_hot (%) | <= 0.4 | | 0.3969 at 85 C | | schematic | trim |
| trim_span_ff_low_supply (%) | >= 20 | | | 20.102 at 1.7 V | schematic | trim |

The drawn blocks' own configurations pass DRC, LVS and extraction in the same run. The four planted
faults each fail their row in the faults checks of the same run (`doc/design_review.rst`, row 8).

### Notes on the results

- The amplifier's input-referred offset is 17.9 mV at 3 sigma over 30 samples, against the 7 mV that
  the redundancy leaves after the sub-ADC. Five attempts with up to four times the area of every
  matched pair reach at best 14.2 mV, and only an offset trim is left (`doc/amp_design.md`). The row
  stays open, and the redundancy budget below carries the measured offset.
- Every comparator holds its input and its taps on samplers of its own, opened by phi1e together with
  the CDAC's top plates (`doc/sub_adc_design.md`). Every threshold lies within 3.73 mV of nominal at
  the locked corners and at every crossing (`signoff sim signoff/hinres.toml thresholds`,
  `signoff sim crossings/hinres.toml thresholds`).
- A coherent full-scale sine at 23.4375 MHz gives a largest residue of 147 to 155 mV scaled to a
  stage gain of 4, against 150 mV for an ideal sub-ADC (bench fast_input).
- The model agrees with the transistors along the ramp with no code differences. What is left is
  mostly a gain term of 0.3 to 0.7%, the amplifier working a few millivolts below vcmi in amplify
  (`doc/model_design.md`).
- The input pins carry 6.55 pF each while tracking, against about 5 pF in the plan, 1.79 pF of it
  the samplers. Three smaller samplers reach at best 5.71 pF and lose the lag match, so this stays
  open (input_capacitance).
- The model's noise is an estimate from `.noise` and the sampled kT/C, because ngspice has no
  periodic noise analysis: 469 uV rms at the stage input at tt, nearly all of it the amplifier's,
  about four times the plan's 120 uV budget. The model's SNDR with an ideal 7-bit back end still
  exceeds the 50 dB stretch row at every corner.
- The output common mode is about 0.871 V at tt and ff and 0.850 V at ss.
- The trim rows hold at every corner and crossing, but within 2% of their limits everywhere, because
  the window of x = Ct/C0 is only +-0.99% wide (`doc/cdac_design.md`).

## Sub-ADC redundancy budget

The next stage takes +-300 mV, and an ideal sub-ADC leaves at most 4 x 37.5 = 150 mV of residue.
What the sub-ADC and the amplifier add must stay under 37.5 mV at the stage input at 3 sigma. The
systematic terms add as measured and the random terms in quadrature, at each corner's own amplifier
gain A, because the amplifier's offset reaches the stage input multiplied by A / 4.

| term (mV at the stage input unless marked) | tt | ss | ff | ff_hot_low | ss_low_rc |
|---|---|---|---|---|---|
| amplifier gain A (model bench) | 5.02 | 4.80 | 5.16 | 5.33 | 4.97 |
| systematic threshold error (thresholds) | 3.62 | 3.67 | 2.71 | 2.71 | 3.73 |
| largest residue of a 23.4375 MHz full-scale sine (fast_input, mV of residue) | 155.0 | 151.3 | 147.4 | 145.5 | 132.0 |
| comparator offset, 3 sigma of 30 samples at tt | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 |
| amplifier offset x A / 4, 3 sigma of 30 samples at tt | 22.5 | 21.5 | 23.1 | 23.9 | 22.2 |
| random terms in quadrature | 26.9 | 26.1 | 27.5 | 28.1 | 26.7 |
| residue at 3 sigma, static: 4 (37.5 + threshold + random) | 272.3 | 269.1 | 270.7 | 273.2 | 271.9 |
| residue at 3 sigma, fast: largest residue + 4 x random | 262.8 | 255.7 | 257.2 | 257.9 | 239.0 |

The terms come from `signoff sim` runs of the thresholds, model and fast_input benches at the
corners (`signoff/hinres.toml`) and crossings (`crossings/hinres.toml`), and from the 30-sample rows
comp_offset and amp_dc at tt, with the amplifier and the bias extracted and every other block on its
schematic, all made before the change of the sequencer's clock gate, which none of these benches
contains. The ff_hot_low and ss_low_rc columns are the crossings with the highest amplifier gain and
the largest threshold error. Both sums stay under 300 mV. The amplifier's offset is the largest term
and is open (amp_offset, below).

## Curves

The curves are drawn by `doc/plots.py` from the files that the last `signoff run signoff/hinres.toml`
left in `build/signoff/hinres/` (`make plots`, which `make test` runs after sign-off). Each picture
names its run, bench, corner and netlist in its caption.

![Amplifier DC transfer and cubic fit at tt, ss and ff](amp_transfer.png)

The residue amplifier's differential DC transfer from its extracted layout (bench amp_dc), with the
cubic fit over +-50 mV at its input that gives amp_linearity. The lower panel is the fit's residual.

![Residue along the ramp, transistors and model](residue_ramp.png)

The residue of the whole stage along a 32-point ramp at tt, from the transistors (amplifier and bias
extracted, every other block on its schematic) and from the model with parameters from the block
runs (bench model). The lower panel is their difference, which model_agreement holds to 2 mV.

![Stage gain against trim code](trim_gain.png)

The model's stage gain, alpha over the trim array's attenuation ratio, against trim code at tt, ss
and ff, from the block runs of the model bench. The dot marks the code that each corner chooses.

![Wake-up at tt](wake.png)

pd, ready and the residue at the two releases of the wake bench at tt: from a long power-down in the
middle of a low phase of clk, and after pd raised mid-conversion, 50 ps before a rising edge. The
stage tracks until run rises at the 7th counted edge, and the residue is sampled at the end of every
amplify phase.

![Residue amplifier layout](residue_amp_layout.png)

![Bias generator layout](bias_gen_layout.png)

The two drawn blocks, from `build/layout/residue_amp.gds` (39.3 x 63.7 um) and
`build/layout/bias_gen.gds` (124 x 205 um), drawn by `layout/picture.py`. Both pass DRC and LVS in
their own configurations (`signoff/residue_amp.toml`, `signoff/bias_gen.toml`).

## Open items

All but the last item stand in `signoff/pending`, which CI prints.

- amp_offset: the amplifier's offset is 17.9 mV at 3 sigma against 7 mV. Five attempts with up to
  four times the area of every matched pair reach at best 14.2 mV, and only an offset trim is left.
- Trim margin at the crossings: trim_step and trim_span hold everywhere but within 2% of their
  limits, because the window of x = Ct/C0 is +-0.99% wide.
- Amplifier noise: 469, 438 and 492 uV rms at the stage input at tt, ss and ff against the plan's
  120 uV. No attempt has been made on it yet. The stretch row model_sndr holds with it.
- Input capacitance: 6.55 pF per pin against about 5 pF in the plan.
- The sequencer's RTL resets on a rising edge of pd in simulation. With pd high from time zero and
  no edge, the RTL and the model stay unknown, while the synthesised netlist resets on the level
  (`doc/sequencer_design.md`).
- CI time: 4628 s in the last clean-clone run against the 30 minute aim, within CI's 120 minutes.
- Decision time, kickback, energy and power-down current of the sub-ADC come from hand runs made
  before the samplers, with no testbench of their own.

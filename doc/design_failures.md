# Design failures

Each failure met while building the stage, with its cause and fix. Failures inside one block are kept
in that block's note (`doc/amp_design.md`, `doc/cdac_design.md`, `doc/sub_adc_design.md`).

## First marked residue sampled after 200 ns for a release at a rising edge

- Seen: the wake bench with pd released 50 ps before a rising edge of clk, after pd was raised in the
  middle of an amplify phase, gave 200.05 ns from the release to the sampling edge of the first
  residue that ready marks, at tt, ss and ss, 85 C.
- Cause: the count started at the first rising edge after the release, so the first marked residue
  was sampled 180 to 200 ns after it, and a release that the enable latch missed just before an edge
  added that edge. Moving ready to the falling edge after the 9th edge had moved only the flag.
  Since the sampling edge can only fall on a rising edge of clk, every phase of the release fits
  under 200 ns only if the count is anchored to the falling edge, which puts that window at 170 to
  190 ns, and the residue must then be settled 170 ns after the release.
- Fix: a second latch, open while clk is high, passes the release to the enable latch, so the enable
  changes only just after a falling edge. run rises at the 7th counted edge and ready at the falling
  edge after the 8th, and the residue sampled at the 9th is the first marked one. Tracking without a
  break until run lets the top plates follow vcmi while the bias comes up, so the residue settles
  sooner: with the release 2 ns before a falling edge after a supply ramp (172.0 ns) the first marked
  residue is 0.095 mV from its final value at ss, 85 C, against 0.267 mV at 185 ns with run at the
  2nd edge. The release 50 ps before a rising edge now gives 180.05 ns and the middle of a low phase
  185.0 ns, at tt, ss, ff and ss, 85 C. Power-down current is 0.0145 uA at ff, 85 C, and the flow
  gives 0.85 ns of setup and 0.24 ns of hold slack with no violation.

## Top plates left low after power-up

- Seen: the stage ramped from 0 V in 20 ns with pd high and released 15 ns later (bench wake_ramp,
  residue +136 mV) gave a first marked residue 0.63 mV from its final value at ss and 1.49 mV at ss,
  85 C, so the wake-up took 205 and 225 ns. From the operating point with pd high, as the wake bench
  starts, it took 185 ns.
- Cause: in power-down the plates, and vcmi through the plate paths, were held at vrefp by two
  minimum nfet_01v8 devices with pd on their gates. With 1.7 V on the gate they stop conducting near
  0.72 V, so after a ramp the plates waited 0.33 V under vrefp and crept up by tens of mV per
  microsecond. The amplifier's gain follows the plates' common mode, which closes only about half of
  its distance to vcmi in each track phase, so the first marked residues kept part of that start.
- Fix: the holds are native 8/0.5 um nfets in two fingers, which pass vrefp and take both plates and
  vcmi from 0.7 V to within 20 mV of vrefp in 8 ns at ss, 85 C. The plates now sit at 1.046 V when pd
  falls after the ramp, and the first marked residue is 0.008, 0.086 and 0.0004 mV from its final
  value at tt, ss and ff and 0.267 mV at ss, 85 C, the worse of the release after power-up and the
  one after pd raised mid-conversion (`signoff sim signoff/hinres.toml wake_ramp`, extracted amplifier
  and bias). The power-down current stays 0.0138 uA at ff, 85 C.
- What is left: the error at the first marked residue is 0.2% of the residue at ss, 85 C, the same
  from a long power-down, because the plates start 60 mV under their working level and the bias
  brings vcmi up only about 85 ns after the release.

## Sequencer clock gate toggled in power-down

- Seen: the synthesised sequencer drew 0.19 uA from vdd at ff, 85 C with pd high and clk running,
  against 4 nA with clk held. The sleep budget for the sequencer is 0.3 uA, and the whole stage has
  1 uA.
- Cause: `clk & ~pd` was mapped to `nor2b_1`, whose B_N input feeds an inverter inside the cell, so
  that inverter switched on every clock edge in power-down.
- Fix: the first gate is a kit `and2_1` instanced in the RTL with clk on A, the input next to the
  output, and bias_en on B. With B low the cell's internal nodes hold still. The sequencer then draws
  4.1 nA in the same run.

## Release of pd while clk was high counted a partial edge

- Seen: with the AND gate as the first clock gate, a release of pd while clk was high raised the
  gated clock at once, together with the release of the flops' reset. In Icarus the sequencer counted
  that edge, so run and ready came one edge early, and in silicon the outcome depends on the flops'
  removal time.
- Cause: an AND gate passes whatever part of the high phase is left once its enable rises.
- Fix: the AND gate's enable is bias_en retimed by a kit latch (`dlrtp_1`) that opens only while clk
  is low, through a `nor2_1` of pd and clk. The gated clock then never rises with the release, and
  the count starts at the next rising edge of clk at any phase of the release. clk drives
  the pins next to the outputs of the NOR and AND gates, so the stage draws 0.0139 uA in power-down
  at ff, 85 C (`signoff sim signoff/hinres.toml sleep --corner ff`). The kit's latch-based gate
  (`dlclkp_1`) was tried first and gave 0.440 uA in the same run, because its own inverters switch
  with clk. The logic testbench releases pd at 2, 7, 12 and 17 ns after a rising edge and checks run
  and ready at each.

## Wake-up over 200 ns for a release that just missed an edge

- Seen: with ready at the 10th full rising edge, a copy of the wake testbench with pd released
  0.8 ns before a rising edge gave 201.52 ns at ss, 85 C. The latch had not opened in time, so that
  edge was not counted.
- Cause: a count of whole periods places ready anywhere within one period of the release, here 180
  to 200 ns, and a release that just misses an edge adds that edge's window. The residue itself was
  within 0.3 mV from about 172 ns.
- Fix: the count stops at the 9th gated edge and ready rises at the following falling edge, 170 to
  191 ns after the release at any phase. The residue that ready first marks is sampled 10 ns later,
  180 ns or more after the release.

## Stage gain 3% low at the first trim code

- Seen: the first function run at tt, with trim code 64, gave residues about 2.8 mV short at
  +-100 mV (residue_error_mv 4.4).
- Cause: the trim code was a placeholder. The stage_gain trim search at tt gives code 56 (gain 4.0029).
- Fix: `trim_nominal` in `spice/hinres.spice` is 56, from `signoff sim signoff/hinres.toml stage_gain
  --corner tt`.

## Function bench sampled one conversion late

- Seen: the first conversion after ready read the second input value, and the last value was read twice.
- Cause: the input steps were placed 20 ns early in the deck.
- Fix: value n of the input is applied at 200.5 ns + n x 20 ns, at the start of its own track phase.

## Residue remembered the previous input

- Seen: with the first top switch, the function bench at tt showed residue errors of about -0.45% of
  the step between successive inputs (-2.3 mV after a +475 mV step).
- Cause: the top-plate short (native 8/0.5 um, about 600 ohm) and the plate paths to vcmi (2/0.5 um)
  could not reset 5 pF plates within a 10 ns track phase.
- Fix: both are native 24/0.5 um in `top_switch`. The same run then gave errors of 0.25 to 0.3 mV on
  the late conversions.

## Wake-up limited by vcmi

- Seen: the wake bench at tt settled to 0.3 mV only 225 ns after pd fell, and the first conversions
  after ready were 4 to 6 mV off in the function bench.
- Cause: vcmi and the replica's gate node g were pulled to vss in power-down, so the vcmi follower had
  to slew the node and both top plates by more than 1 V after the replica came up. The plates' common
  mode then followed vcmi through 3.5 kohm per plate, about 60% of the way per track phase.
- Fix: vcmi waits at vrefp in power-down (holding g there too drew 40 uA from vrefp through the replica's R2), the top plates are clamped to vrefp too, the plate paths
  to vcmi are 24/0.5 um, the follower's pair is 20/0.5 um with a 48-unit tail, and the common-mode
  loop's tail devices are 4/1 um. The wake bench at tt then gave 165.5 ns, set by ready, with the
  residue settled 145 ns after pd fell (full sign-off run, schematic). The loop compensation went from 20 to 26 MIM units, because
  the faster loop had 58.9 deg of margin at ss.

Attempts 1 to 3 were checked with the wake bench, attempt 4 with hand runs of the bias alone. Wake-up at ss was fixed by attempt 21 and a later ready, described below.

| attempt | change | wake_ns tt | wake_ns ss |
|---|---|---|---|
| first cut | vcmi and g to vss in power-down, plates held at vrefn | no value, not settled within the 341 ns record | not run |
| 1 | vcmi held at vrefp, plates at vrefp, follower pair 20/0.5 um | 225 | not run |
| 2 | plate paths to vcmi 24/0.5 um | 205 | not run |
| 3 | follower tail 48 units, common-mode loop tails 4/1 um, compensation 26 units | 165.5 | 205 |
| 4 | hand runs at ss of the bias alone: follower tail 64 units, common-mode tails 5/1 um with 30 units, decoupling 15 units | not run | the bias settled no faster than in attempt 3 |

At ss the residue is 0.47 mV from its final value at the 9th edge (200 ns) and 0.22 mV one edge later,
so the figure is 205 ns against 200 ns. The remaining tail, about 25 ns, follows the common-mode loop
that sets vbp.

### Where the tail at ss comes from

We repeated the wake bench at ss by hand (sign-off's deck of the schematic, with inner nodes saved) and read
each bias node at the end of every track phase. vcmi is 7 mV below its final value at the end of the track
phase 140 ns after pd falls and the plates follow it within 0.6 mV. The follower itself is not the limit.
When the tails that mirror nb (the follower tail and the common-mode loop tails) were tied to a fixed
voltage in a diagnostic copy, which also left the common-mode loop biased through power-down, the residue
error 90 ns after pd fell was 0.19 mV. The slow part is therefore the common-mode loop that sets vbp. It
slews vbp from vdd to about 0.3 V with the 16 uA of its tails into about 1.4 pF (C1 and the gates of M7 and
M8), which takes about 75 ns at ss, and then recovers from a 20 mV undershoot with a time constant of about
28 ns. That time constant is the loop's crossover, which the 60 deg margin row holds.

Attempts 5 to 11 were hand runs of the same deck at ss, each with one change to the bias or the top switch.
The figures are the residue error at the end of the amplify phases 145, 165 and 185 ns after pd falls.

| attempt | change | 145 ns | 165 ns | 185 ns |
|---|---|---|---|---|
| reference | as in attempt 3 | 2.03 | 0.90 | 0.42 |
| 5 | follower pair and tail doubled | 10.2 | 2.38 | 0.99 |
| 6 | plate paths to vcmi doubled to 48 um | 2.00 | 0.88 | 0.40 |
| 7 | vcmi decoupling 100 units | 2.00 | 0.87 | 0.40 |
| 8 | vcmi decoupling 250 units | 1.69 | 0.69 | 0.29 |
| 9 | follower tail and loop tails at L = 0.5 um, same W/L | 15.9 | 7.05 | 3.64 |
| 10 | core current doubled (R1 35 um), tails halved in units | 2.00 | 0.89 | 0.41 |
| 11 | common-mode loop tails four times wider | -0.86 | 1.17 | -0.36 |
| diagnostic | nb tails on a fixed source, loop biased in power-down | 0.10 | 0.05 | 0.02 |

Only attempt 8 brings the residue inside 0.3 mV at 185 ns, the tenth rising edge, and then by 3% of
the band. ready would have to move to that edge as well, because it must not rise before the residue has
settled, and the 250 units of MIM would add about 5 pF to vcmi. That margin is too thin to carry into the
crossings and the extracted layout, so attempt 8 was not kept either. Attempt 11 rings, because the faster
slew comes with less phase margin. What remains is a loop that does not slew from vdd, or a faster loop
during the wake-up count only. Both add a mode to the bias generator, and neither is built yet.

### Fix

Attempts 12 to 21 were hand runs of the same deck at ss with the extracted bias edited in a scratch copy. A reduced deck (bias, amplifier and top switch with 5 pF per plate) was used to find the causes. The figures are the residue error in mV at the ends of the amplify phases 145, 165 and 185 ns after pd falls.

| attempt | change | 145 ns | 165 ns | 185 ns | wake_ns |
|---|---|---|---|---|---|
| reference | as in attempt 3 | 3.675 | 1.439 | 0.615 | 205 |
| 12 | follower tail on its own diode nt, fed by a 16/2 pfet from np | 6.116 | 2.517 | 1.170 | 225 |
| 13 | 12 with M7 0.42/1 and M8 16/0.5 | 4.149 | 1.826 | 0.872 | 225 |
| 14 | diagnostic, 13 with the amplifier's vbp on an ideal source | 0.912 | 0.441 | 0.217 | 185 |
| 15 | diagnostic, 13 with the top switch's vcmi on an ideal source | -0.006 | -0.003 | -0.001 | 165.7 |
| 16 | 12 with the core mirror at 4/1, the nt pfet at 8/1 and the follower pair on its own replica | 12.895 | 4.369 | 1.881 | 245 |
| 17 | 16 with the start-up of 13 | 5.115 | 2.157 | 1.006 | 225 |
| 18 | 16 with the nt pfet at 6/1 on vbp and nt at six 2/1 units | 2.521 | 1.135 | 0.537 | 205 |
| 19 | 18 with the start-up of 13 | 1.054 | 0.503 | 0.245 | 185 |
| 20 | 19 with C2 at 250 units | 0.951 | 0.419 | 0.189 | 185 |
| 21 | 19 with nt at three units, so the follower tail is twice as strong | 0.516 | 0.201 | 0.079 | 165.7 |

In attempts 19 and 20 ready rose one edge before the residue settled.

- The 48 tail gates of the follower hung on nb. Each time vcmi slewed, their gate-drain overlap kicked nb by about 30 mV, and the core took about 45 ns to recover. The balance point of the lvt pairs depends on their tail current, so vbp followed nb. Attempt 12 moved the tail to its own diode, and the core's nb settled, but the whole stage got slower.
- Diagnostics 14 and 15 show that the residue follows vcmi and hardly vbp. With vcmi ideal, the residue settled 85 ns after pd fell.
- With the follower pair's gates on g, each plate recharge kicked g inside the loop. In the reduced deck a copy of the replica for the pair (gf) cut vcmi's error 125 ns after pd fell from 6.6 to 1.3 mV. In the whole stage, attempts 16 and 17 were still slower, because the follower now came up with the fast core long before the replica conducted, and pulled vcmi and the plates down by about 0.54 V.
- Attempt 18 mirrors the follower tail from vbp, so the follower stays off, and vcmi waits near vrefp with the plates, until the loop has pulled vbp down.
- The residue follows vcmi's error at the end of each track phase, when the plates are still being recharged. Attempt 21 doubles the follower tail and brought the 165 ns error to 0.2 mV. A fourfold C2 (attempt 20) gave less.
- M7 at 1 um with M8 at 4/0.5 left su at 0.7 V at ss, -40 C in the reduced deck, and M9 kept kicking np. M8 is 16/0.5 with the shorter M7.

Attempt 21 was drawn and extracted. `signoff sim signoff/hinres.toml wake --corner ss` then gave 165.74 ns with the residue 0.244 mV off at the 9th edge, but at ss_hot (`signoff sim crossings/hinres.toml wake --corner ss_hot`) the residue was 0.413 mV off at the 9th edge and 0.188 mV at the 10th, so ready rose one edge early. The sequencer now raises ready at the 10th edge, and the function testbench applies its inputs 20 ns later to match. With ready at the 10th edge, ss_hot then gave 185.72 ns, and ff_high_rc 185.44 ns with the residue settled at the 8th edge.

With the doubled tail, the follower's mirror M33/M34 (40/0.5) left M34 at the edge of saturation at ss, -40 C, and vcmi sat 31 mV below g, against 16 mV before (operating point of the extracted bias with the amplifier). At 80/0.5 in 16 fingers vcmi is 20 mV below g. With these mirrors the wake bench gives 185.74 ns at ss (residue 0.202 mV off at the 9th edge) and 185.72 ns at ss_hot (0.401 and 0.180 mV at the 9th and 10th edges). The figures at every corner are in `doc/bias_design.md`.

## False trim step at ff

- Seen: after the bias changes for wake-up, the trim bench at ff gave step_pct 0.4045, all of it at
  the code 7 to 8 step, while every other step stayed under 0.393.
- Cause: the bench solves a new operating point for every code, and at ngspice's default tolerances
  the solution moved the ratio by enough to show as a step. With the follower tail back at 24 units
  the same run gave 0.392, and with the 48-unit tail and tight tolerances 0.3919.
- Fix: `benches/trim.sp` sets reltol = 1e-6, vntol = 1 nV and abstol = 1 fA.

## Comparators latched through power-down

- Seen: with lat taken from track_early through inv_12, the sleep bench at ff read 1.52 uA against
  1 uA.
- Cause: with the clock gated, track_early sat low, so lat stayed high and every comparator stayed
  latched. Each then leaks about 0.2 uA at ff, 85 C through its off 0.15 um pfets (the reset devices
  M9 to M12 and one latch pfet).
- Fix: track_early is an a21oi_4 with run on its second input, so the gated stage waits in track with
  lat low. The same run then read 0.012 uA. A nor2_8 that gated lat itself was tried first and left
  lat 0.79 ns behind phi1e at ss, so it was not kept.

## Bias start-up slower once extracted

- Seen: the wake bench at ss on the extracted bias generator gave 265 ns, and vbp stayed at vdd until
  about 70 ns after pd fell, where the schematic had moved it within 45 ns.
- Cause: the start-up node su carries 29 fF of extracted wiring, and its pull-up M7 (0.42/10 um)
  gives about 1 uA at ss, so su took tens of ns to turn the start-up device M9 on.
- Fix: M7 is 0.42/4 um. In hand runs of the same deck at ss, the amplifier output appeared two
  periods earlier and the residue was settled 40 ns sooner. A 2 um M7 gained nothing more, because
  the common-mode loop's tail then sets the figure. M8 still overpowers M7 by more than ten times once
  the core runs.

## Residue settling missed at the hot high-resistance crossings

- Seen: `make crossings` gave a settle error of 0.360 mV at ss_hot (ss, 1.7 V, 85 C, high res and
  cap) and 0.241 mV at ff_high_rc against 0.3 mV, with the amplifier extracted. A repeat with
  `signoff sim crossings/hinres.toml settle --corner ss_hot` gave 0.361 mV.
- Cause: the amplifier's output pole. The error fell by 2.5 times per ns, a 1.08 ns time constant,
  of which R_L C_L is about 0.75 ns and the stage-1 poles the rest. R_L is hot and high there, and
  it cannot be lowered without moving the output common mode and the replica's 32 load units.
- Fix: CS1 and CS2, two 10/10 um MIM capacitors, put 0.41 pF across R_S, whose zero cancels most
  of the output pole. The settle bench with the extracted amplifier then gives 0.0269 mV at ss_hot,
  0.0231 mV at ff_high_rc and 0.0094, 0.0077 and 0.0061 mV at tt, ss and ff. The local loop's
  phase margin falls from about 90 deg to 73.5 deg at ss. `doc/amp_design.md` (Output settling)
  gives the choice of C_S and the other corners.

The value was chosen with hand runs of the extracted amplifier alone (a 60 mV step, ideal C_S), and
the landed pair was checked with the settle bench.

| attempt | change | error at 8 ns, ss_hot (mV) | error at 8 ns, ff_high_rc (mV) | kept |
|---|---|---|---|---|
| 1 | C_S 0.30 pF, hand run | 0.156 (0.471 without) | 0.113 (0.349 without) | no, a smaller margin than 2 |
| 2 | C_S 0.45 pF, hand run | 0.050 | 0.031 | led to 3 |
| 3 | CS1, CS2 10/10 um (0.41 pF), settle bench, extracted | 0.0269 | 0.0231 | yes |

## Amplifier offset out of reach

- Seen: amp_offset reads 26.6 mV at 3 sigma against 7 mV (sigma 8.88 mV, 30 samples at tt,
  extracted amplifier, `signoff sim signoff/hinres.toml amp_dc --corner tt --samples 30 -j 1`). The
  landed schematic gives a sigma of 9.06 mV over 10 samples.
- Cause: every matched pair of the amplifier gives a few mV at the input, and no single pair
  dominates (`doc/amp_design.md`, Amplifier mismatch).
- Fix: none within this amplifier. The attempts below were 10-sample runs on scratch copies, with
  the replica's fingers in the bias generator changed with the amplifier,
  `signoff sim signoff/hinres.toml amp_dc --corner tt --samples 10 --schematic -j 1`. None was kept,
  and the row stays open. The costs of each are in `doc/amp_design.md`.

| attempt | change | 3 sigma (mV) | gain | why dropped |
|---|---|---|---|---|
| 0 | landed schematic, for reference | 27.2 | 5.01 | |
| 1 | M1/M2 4/0.6 um fingers, four times the area | 24.7 | 4.96 | 1 mV less sigma for 24 fF more on each top plate |
| 2 | R_L 2.82/10, four times the area | 25.3 | 4.52 | little gain in offset, gain and current moved by 10% |
| 3 | 1 and 2, and M5/M6 4/0.6 um fingers | 15.0 | 6.99 | still twice the limit, gain off by 40%, step error 2.3 mV at ss_hot |
| 4 | 3, and M3/M4 5.4/0.8 um, M7/M8 12/2 um fingers | 14.2 | 4.74 | still twice the limit, step error 60 times larger |
| 5 | M5/M6 4/0.6 um fingers alone, R_S 1.41/9.7 | 23.8 | 5.69 | \|beta/alpha\| 6.0 at tt, the cubic terms no longer cancel |

Four times the area everywhere halves sigma, so the limit would need about sixteen times the area of
every matched device, about 140 fF on each top plate from the input pair alone. The path left is an
offset trim, which the stage has no pins for.

## Sub-ADC thresholds pushed outward in the stage

- Seen: every comparator threshold in the stage sat outward of nominal, up to 9.6 mV at tt and 10.6 mV at the ss_hot crossing, against the project's 10 mV row.
- Cause: at the rising edge of lat the input devices of all seven comparators draw channel charge from vinp and vinn in proportion to the gate voltage, so the input difference dips by about 3% during the decision. The 2.6 um dummies, sized for the ladder taps, return only a third of it.
- Fix: the inp and inn dummies are 4.8 um, while the ladder-side dummies stay at 2.6 um. The worst threshold at tt fell to 7.62 mV. A smaller outward shift remains.

## Trim rows missed at the crossed cap corners

- Seen: with the metal estimates as fixed capacitors, the trim testbench gave step_pct 0.4009 at
  ff_high_rc and span_pct 19.936 at ss_low_rc (`signoff sim crossings/hinres.toml trim --corner C`,
  schematic arrays, extracted amplifier and bias), while tt, ss and ff held by under 0.1%.
- Cause: x = Ct / C0 must stay within a window of about 2.1% (0.003937 to 0.004016), and it moved by
  2.77% between ss_low_rc and ff_high_rc. The MIM moves by +18% and -16% with the cap corner, while
  the metal3 plate loads (4.3 cell values), the wiring, the top switch, the amplifier input and the
  off residual of the trim switches were all fixed.
- Fix: every metal estimate of `cdac_slice` and `trim_array` follows the kit's field-capacitance
  factor sw_fox_cap (0.81 to 1.19 over the cap corners), and the 127 trim cells of a side share one
  metal3 plate (0.26 fF per cell instead of 0.67). The pad is re-centred at 13 and a quarter cells.
  x then moves by 1.66% between the two crossings, and all five crossings and tt, ss and ff hold
  both rows (figures in `doc/cdac_design.md`).

Attempts 1 to 4 were hand runs of sign-off's trim deck at each corner with the trim array and slice
netlists edited, on the extracted amplifier and bias, and attempt 5 is the committed design, run with
`signoff sim`. x is given against the middle of the window, 0.003977. The span row needs x above
-1.0% and the step row below about +1.08%.

| attempt | change | x at ss_low_rc | x at ff_high_rc | step at ff_high_rc (%) | span at ss_low_rc (%) | kept |
|---|---|---|---|---|---|---|
| reference | plates 0.67 fF per cell, fixed estimates, pad 10 and two thirds | -1.40% | +1.37% | 0.4009 | 19.936 | no |
| 1 | one shared metal3 plate, 0.26 fF per cell, fixed estimates | -0.14% | +2.30% | 0.4045 | 20.140 | no, spread 2.44% |
| 2 | plates 0.67 fF, every metal estimate times sw_fox_cap | -0.74% | +0.88% | 0.3990 | 20.042 | no, see below |
| 3 | shared plate and sw_fox_cap, pad unchanged | +0.29% | +1.98% | 0.4033 | 20.209 | no, pad off centre (tt step 0.4003) |
| 4 | as 3, pad 13 and one sixth (a chain of six cells) | -0.72% | +0.95% | 0.3992 | 20.046 | no |
| 5 | as 3, pad 13 and a quarter (a chain of four cells) | -0.74% | +0.92% | 0.3991 | 20.043 | yes |

Attempt 2 holds the crossings by about as much as attempt 5, but 85 fF of each side's load then
rests on the corner factor of the plate estimate. Should the plates move less than sw_fox_cap says
(the kit's older interconnect corners move metal3 fringe to field by only -13% at the fast end),
attempt 2 loses up to about 0.2% of x at ss_low_rc and attempt 5 up to about 0.1%, so the shared
plate was kept.
Shrinking the top switch was not tried, because its size is set by the residue memory and wake-up
(see the sections above).

## Trim testbenches too slow for CI

- Seen: `signoff sim signoff/hinres.toml trim --corner tt` took 497 s of CPU and trim_carries at tt
  1065 s for its 20 samples, on the shared machine. The trim run at ss_low_rc did not finish within
  its 10 minute time-out.
- Cause: the extracted amplifier and bias generator do not converge from ngspice's initial guess, so
  every operating point needs dynamic gmin stepping, about 880 Newton iterations on 3022 equations
  (4 s at tt). The trim deck solved 129 operating points and trim_carries 14 per sample.
- Fix: both decks solve code 0, each bit alone and code 127, and build the other codes from the
  bits, since each bit adds its own term to the plates' admittance. Code 127 checks the built
  values to 1 ppm. Both decks also use the KLU solver. The trim run then takes 22 to 29 s per corner
  and gives the same attenuations to 0.003 ppm.

| attempt | change | result | kept |
|---|---|---|---|
| 1 | ngspice options on the full deck: itl1 = 1000, noopiter, source stepping instead of gmin stepping, gminfactor 30 and 100 | 753 to 1047 iterations per operating point, no faster | no |
| 2 | nodesets on the bench nets (vcmi, vbp, outp, outn, topp, topn) | still gmin stepping | no |
| 3 | nodesets at the tt values on vbp and the amplifier's labelled nets (s1, s2, gxp, gxm, vxp, vxm) | 20 to 39 iterations at tt, but gmin stepping again at ss, and at tt the attenuation at code 0 read 110 ppm high although every node voltage agreed to 1 uV | no |
| 4 | 9 operating points per corner, other codes built from the bits | 46 s at tt, built codes within 0.003 ppm of solved ones | yes |
| 5 | as 4, with the KLU solver | 29 s at tt, within 0.0002 ppm of the default solver at tt, ss, ff, ss_low_rc and ff_high_rc | yes |

The 110 ppm of attempt 3 falls from code 0 to 0.6 ppm at code 127, so it sits in the off trim
switches, whose drain nodes float at 0 V with only leakage to hold them. The directly converged
operating point left them at about -1e-20 V, where the gmin-stepped one leaves exactly 0 V, and the
AC divider of bit 0 showed an off residual about 1% smaller. We did not trace it further. The figures
of the row move by 0.0002 points of step and 0.005 points of span between the two, and the
testbench keeps gmin stepping.

## Trim bench refused its own table at ff

- Seen: after the bias generator's wake-up parts were merged, the trim bench at ff wrote no table, because the codes built from the bits missed the direct solution of code 127 by 195 ppm.
- Cause: the open top plates took their operating point through 1 Gohm to vcmi. At ff, 85 C the leakage of the trim switches moved the plates' DC level with the code, so the bits no longer added.
- Fix: 10 Mohm to vcmi. The closure is then under 0.003 ppm at tt and ff, and tt reads the same step and span as before.

## lat late after the input dummies grew

- Seen: with the 4.8 um input dummies, the settle bench at the crossings gave an aperture skew of 0.168 ns at ss with low res and cap and 0.121 ns at ss, 85 C, against the project's 0.1 ns row (0.068 and 0.028 ns before).
- Cause: the larger dummies added about 150 fF to lat, which inv_12 drove.
- Fix: lat comes from inv_16. The skew is then 0.068 ns at ss and 0.070 ns at ss with low res and cap, and phi2 starts 1.73 ns after the clock edge at ss.

## Sub-ADC thresholds missed at ff with high res and cap

- Seen: `signoff sim crossings/hinres.toml thresholds --corner ff_high_rc` gave 11.60 mV against the project's 10 mV row, at comparators 2 and 6. The locked ff corner gave 8.64 mV.
- Cause: not probed at ff_high_rc itself. At tt the probes below showed the comparators' kick on the shared input pins and taps behind every outward threshold.
- Fix: the samplers of the next two entries. The same crossing run gives 2.66 mV at ff_high_rc and at most 3.73 mV at any crossing (`doc/crossings.md`).

## Comparators' channel charge in the CDAC's sample

- Seen: the function testbench's residue error at tt followed the DAC level, 0.2 to 0.35 mV at codes 3 and 4 and 1.92 mV at codes 0 and 7, and the model testbench missed model_agreement at tt and ff by the same trend at the end codes of its ramp.
- Cause: lat rose 12 ps after phi1e (50% points), and the comparators read the input pins. A probe of the residue path at tt, one conversion per code at 9.375 mV above the code centre, showed the input pins at code 7 (272 mV) move outward by 6.3 mV and up by 7 mV in common mode while lat rose from 0.1 to 0.5 V, 150 to 50 ps before phi1e's 50% point. That is the dummies giving back their channel charge as their source and drain rise. The input devices then pulled the pins inward by 5.5 mV after phi1e had fallen. The top switch was still closed during the outward push, so the CDAC took the input about 0.2% large against the DAC. The same deck with the sub-ADC on a separate copy of the input, through its own 25 ohm and 5 pF, changed the residues by -2.02, -1.42, -0.81, -0.21, +0.39, +1.00, +1.60 and +2.19 mV at codes 0 to 7, and it left them flat to 0.27 mV with Vref taken at the pins. An earlier note read the sign as a sample taken low, which these numbers do not bear out.
- Fix: every comparator holds its input and taps on samplers of its own, opened by phi1e, and lat follows phi1e through three inverters (`doc/sub_adc_design.md`, Samplers). The same probe deck on the new sub-ADC gives residues within 0.10 mV of the separate-input deck at every code. function_typical is 0.466 mV at tt, and codes 0 and 7 stand within 0.28 mV of codes 3 and 4 for residues of the same sign.

## Taps pulled by the other comparators once the inputs were held

- Seen: a copy of the stage with samplers on the comparators' inputs only put comparators 1 and 7 beyond the +-16 mV bracket of the thresholds testbench at tt.
- Cause: a probe at 225 mV with the taps saved showed t7 - t1 falling by 10 to 16 mV during comparator 7's decision. The six comparators far from their thresholds regenerate first, and their reference devices pull the shared taps. While every comparator read the pins, the same comparators pulled the input pair alike and the two kicks largely cancelled. With the inputs held per comparator, only the taps moved.
- Fix: a second sampler of the same cell holds each comparator's two taps, and all four dummies are 4.8 um, so a comparator's kick lands alike on its input and reference pairs and the taps carry no kick at all. The thresholds testbench, with a +-32 mV bracket on the copy, then gave a worst error of 3.62 mV at tt.

## Input capacitance above the plan's port table (open)

- Seen: with the samplers each input pin carries 6.55 pF while tracking at tt (AC probe of the stage in track at 5 MHz), against about 5 pF in the plan's port table. The CDAC and its switches are about 4.8 pF of it, and the sub-ADC 1.79 pF. Before the samplers the comparators' gates alone added about 0.45 pF.
- Cause: a sampler must give its comparator the CDAC's lag, about 0.44 ns, so its switch resistance times its capacitance is fixed. The comparator's gates, about 65 fF per side, are part of that capacitance and do not follow the CDAC over corners the way the MIM does.
- Attempts, each the same AC probe with the sampler's units and switch width changed (the lag mismatch is the sampler's lag less the CDAC's, at tt, ss and ff):

| attempt | units, switch W (um) | sub-ADC per pin at tt (pF) | pin at tt (pF) | lag mismatch (ps) | kept |
|---|---|---|---|---|---|
| 1 | 10, 1.5 | 1.65 | 6.41 | -28, -53, -12 | no |
| 2 | 7, 1.0 | 1.22 | 5.99 | +34, +23, +40 | no |
| 3 | 5, 0.75 | 0.94 | 5.71 | +79, +112, +60 | no |
| built | 11, 1.5 | 1.79 | 6.55 | +7, -17, +19 | yes |

- Result: even the smallest sampler leaves the pin at 5.7 pF, and it moves the comparators' sample 112 ps off the CDAC's at ss, about 5 mV at a full-scale 25 MHz input. The smaller capacitors were not run through the thresholds testbench, where the comparators' own kick would land on less capacitance. The built sampler stays, and the item stays open in `signoff/pending` (input_capacitance).

## Model and transistors apart at the end codes (open)

- Seen: the model testbench gives a worst residue difference of 2.67 mV at tt and 3.46 mV at ff along the ramp, against the 2 mV of model_agreement, with no code differences (1.99 mV at ss).
- Cause: the difference follows the DAC level (0.18% of 4 Vdac at tt, 1.9 mV at codes 0 and 7), which is the comparators' channel charge reaching the CDAC's sample at lat, plus a gain term of 0.5 to 1%. At tt a hand run with the top plates saved put 0.5% of the gain term on the amplifier, whose input common mode sits 8 mV below vcmi in amplify, where its gain is 0.54% higher than at vcmi (`doc/model_design.md`).
- Fix: none in the model, which keeps its parameters from the block runs and is not fitted to the stage. The sampling is repaired at the sub-ADC's input. Without the DAC-level term the worst difference would be 1.12 mV.

## Amplifier noise over its budget (open)

- Seen: `.noise` of the extracted amplifier gives 372 uV rms at its input at tt (469 uV at the stage input), against the plan's 120 uV.
- Cause: the amplifier's bandwidth reaches about 0.8 GHz, and the feedback devices M3 and M4 and flicker noise dominate (44% and 59% of the density at 10 MHz).
- Fix: none yet. The model's SNDR is 51.2 dB or more at every corner, inside the 50 dB stretch row, which is the only row that sees the noise.

## CI over its 30 minutes

- Seen: the clean-clone `.ci/run` took about 70 minutes on 8 cores, 4054 s of it for `signoff/hinres.toml`. A `signoff run signoff/hinres.toml` of the same tree took 3332 s, on a machine that also ran two to six other ngspice processes of the time-step and session trials for most of that run.
- Cause: the work, not one long job. Summing each run's wall time, the thresholds bench was 42% of it (ten whole-stage runs per corner at tt, ss, ff and ss, 85 C), the function bench 13%, wake 10%, the amplifier's mismatch samples 9%, stage_gain 8% and settle 7%. Every fresh whole-stage ngspice run spends 30 to 40 s parsing and expanding the kit's models before it simulates (`rusage`: 29.5 s of subckt and parameter expansion for the 960 transistors of the stage), and sign-off starts benches in the order of their rows, so the thresholds rows, first of the project's own, began only after every row of the specification had started.

| attempt | change | result | kept |
|---|---|---|---|
| 1 | coarser time step in the thresholds deck (100 and 200 ps), or 200 ps with reltol 1e-4 | the figure moved outward by 1 and 2 mV with the default tolerance; with reltol 1e-4 it held but saved only 12% of a run's CPU (`doc/sub_adc_design.md`, Time step). The function deck at 100 ps with reltol 1e-4 saved nothing (336 against 341 s of CPU, one run at tt) | no |
| 2 | ngspice sessions: the thresholds bench keeps one ngspice process per side for all five halvings and the stage_gain search one per parallel code, and each later run alters the sources (`benches/session.py`) | same records sample for sample and the same gains; 8 of 10 model expansions per thresholds corner and 2 of 4 per stage_gain corner are gone | yes |
| 3 | the thresholds rows, and the crossings of wake_up and settling at ss, 85 C, first among the project's own rows | the thresholds benches started at 540 to 825 s instead of 922 to 2573 s | yes |

- Result: with attempts 2 and 3, `signoff run signoff/hinres.toml` on the working tree took 1950 s (1906 s of rows and 42 s of the faults check), with three settle runs of the crossings beside it for its first ten minutes, against 3332 s for the same command before them. The machine stayed full: the runs' wall times add up to 20109 s over the 1906 s, about 10.5 processes on 8 cores, and the thresholds bench is still 42% of that.
- Clean clone: `.ci/run` on commit 87834f8, with an empty HOME and no other run on the machine, took 1589 s and exited 0: 16 s for bias_gen, 1517 s for hinres and 41 s for residue_amp. Every figure equals the working-tree run's. Two more clean-clone runs, on commits ae7a675 and b17d807, which changed only documents and the open items, took 1690 s (1617 s for hinres) and 1943 s (1867 s for hinres), with the same figures. The last is over 30 minutes, so the item stays open.
- With the model: the model bench (three whole-stage ramps of 33 conversions, about ten CPU minutes each) and its ladder-tap fault (three more) were added. The clean-clone `.ci/run` on commit d7b81ed then took 3202 s and 357 CPU minutes, 3101 s and 353 CPU minutes of it for hinres, of which the faults check took 623 s. That is over the 30 minute aim and inside CI's 120 minutes.
- With the samplers: the sub-ADC gained 28 switches and 28 MIM capacitors that every whole-stage run simulates, the fast-input bench added three whole-stage runs of 32 conversions, and the faults check now runs the ladder-tap fault's model bench to the end at three corners. The clean-clone `.ci/run` on commit 26d1285 took 5255 s and 537 CPU minutes, 5107 s and 531 CPU minutes of it for hinres, of which the faults check took 1171 s. The thresholds, stage_gain and settle benches already started from the running state (`benches/path_pins.spice`, no sequencer, the first conversion 20 ns in), so no wake-up was left to take out of them. How the rise splits between the three additions was not measured. CI stays inside its 120 minutes with 32 minutes to spare.
- With the logic testbench, the flow and the wake-count fault: the clean-clone `.ci/run` on commit bae51ac took 5201 s, 5069 s and 28571 s of user time (476 CPU minutes) of it for hinres, of which the faults check took 1506 s. One flow run takes about 3 CPU minutes, the logic testbench a few seconds, and the wake-count fault runs only the logic row. Why the CPU time fell from 531 to 476 minutes for hinres was not measured. The next clean-clone run, on commit f453e9e, took 4628 s, 4528 s and 441 CPU minutes of it for hinres, with the same figures.
- With the wake_ramp bench and the wake bench's second release, the clean-clone `.ci/run` on commit 1829a76 took 1712 s, 1662 s and 10447 s of user time (174 CPU minutes) of it for hinres, of which the faults check took 421 s. That is under the 30 minute aim, but the same benches less these additions took 4628 s and 441 CPU minutes of user time for hinres on commit f453e9e, and a whole-stage run took about 13 s of CPU per conversion in this session against about 21 s in the earlier notes. The spread was not measured, so the item stays open.
- A `signoff run signoff/hinres.toml --only faults` is no short way to try the faults alone: it runs every row on a clean copy first, at four jobs, and that copy did not finish within signoff's 60 minutes.
- Not done: the falling thresholds of comparator k mirror the rising ones of comparator 8 - k in this fully differential stage (every run so far agrees to the 1 mV step), so the falling runs could be dropped for half of the thresholds bench. That would stop measuring half of what the row subadc_threshold states, so it was not done. A coarser bisection (four halvings of a +-10.24 mV bracket, 1.28 mV step) would save a fifth of the bench with the worst figure 0.4 mV from the 10 mV row at ss.

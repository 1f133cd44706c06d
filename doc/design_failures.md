# Design failures

Each failure met while building the stage, with its cause and fix. Failures inside one block are kept
in that block's note (`doc/amp_design.md`, `doc/cdac_design.md`, `doc/sub_adc_design.md`).

## Sequencer clock gate toggled in power-down

- Seen: the synthesised sequencer drew 0.19 uA from vdd at ff, 85 C with pd high and clk running,
  against 4 nA with clk held. The sleep budget for the sequencer is 0.3 uA, and the whole stage has
  1 uA.
- Cause: `clk & ~pd` was mapped to `nor2b_1`, whose B_N input feeds an inverter inside the cell, so
  that inverter switched on every clock edge in power-down.
- Fix: the first gate is a kit `and2_1` instanced in the RTL with clk on A, the input next to the
  output, and bias_en on B. With B low the cell's internal nodes hold still. The sequencer then draws
  4.1 nA in the same run.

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

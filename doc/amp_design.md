# Residue amplifier and bias generator

## Amplifier

The residue amplifier is the linearized open-loop amplifier of Yu, Miyahara and Matsuzawa ("A 9-bit 1.8 GS/s 44 mW Pipelined ADC Using Linearized Open-Loop Amplifiers", Section III-A). Each half has two stages:

- Stage 1 is a source-degenerated input device M1 (M2) fed by the pfet current source M7 (M8). The local feedback device M3 (M4) has its gate on V_X, the M1 drain, and its drain on S1, the M1 source. R_S joins S1 and S2.
- Stage 2 is the common-source device M5 (M6) with its gate on V_X and a res_high_po load R_L to vdd.
- CS1 and CS2, two MIM capacitors in parallel with R_S, put a zero in the stage-1 current near the output pole R_L C_L (see the section on output settling).

M1 carries a constant current, so a rise of inp lifts S1, pushes more current through R_S and takes it from M3. V_X falls, M5 conducts less and outp rises, so outp - outn = +A (inp - inn). M5 copies the M3 current with a ratio K of about 4, and A is close to 2 K R_L / R_S. Stage 1 expands and stage 2 compresses, and the local loop gain g_m3 (r_O3 || R_S/2) sets how far stage 1 expands. We use the length of M3 and M4 as the knob, at a constant W/L of 54.

| device | size (W/L in um) | reason |
|---|---|---|
| M7, M8 | 48/1, 8 fingers | about 180 uA at tt, long to keep the replica current ratio under CLM |
| M1, M2 | 16/0.3, 8 fingers | moderate inversion, small input capacitance |
| M3, M4 | 21.6/0.4, 8 fingers | local loop length, set by the sweep below |
| M5, M6 | 64/0.3, 32 fingers | 4 times the M3 current |
| R_S | res_high_po 1.41/5.8 | gain |
| R_L | res_high_po 1.41/5 | about 1.4 kohm, output pole R_L C_L under 0.9 ns at ss |
| CS1, CS2 | cap_mim_m3_1 10/10 | 0.41 pF across R_S in all, the zero R_S C_S near the output pole; the two are turned opposite ways, so that S1 and S2 each carry one bottom plate |
| RG1, RG2 | res_high_po 5.73/0.51 | about 100 ohm test point between V_X and the M3/M5 gates; 0.51 um is the shortest that passes DRC (see the schematic section) |
| M9, M10 | 1/0.15 | pull V_X to vss while pd is high |

Every matched device is drawn with fingers, never with m. The V_X net is split by RG1 (RG2) into vxm (M1, M7 drains) and gxm (M3, M5 gates). The resistor adds about 30 ps to the V_X node and marks where the amp_loop testbench opens the local loop (see the section on the loop break). The 20 fF wire estimates C1 and C2 on outp and outn left the schematic once the layout was drawn: the extraction gives 19 and 18 fF to vss, and 4.3 fF between the outputs.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | top plates, common mode vcmi |
| outp, outn | out | stage-2 drains, outp on the inp side, 0.5 pF each |
| vbp | in | gate of M7 and M8, from bias_gen |
| pd | in | high pulls V_X+ and V_X- to vss |

## Bias generator

The bias generator holds the amplifier on a replica of its own input branch, so the output common mode and the M1/M3 headroom track process, supply and temperature.

- An inverter makes enb from en.
- A constant-gm core (M3 to M6, R1) sets a unit current of about 4 uA. The start-up device M9 pulls np low until the core pulls su down through M8. M7 is a weak pull-up on su, off while en is low.
- The replica is one finger each of M7, M1, M3 and M5 (scale 1/8 for stage 1 and 1/32 for stage 2) with 32 R_L units in series as its load. R2 (res_high_po 0.35/16) sits between the replica's M7 drain g and its V_X node xr, so g is the M1 gate voltage that leaves M3 about 140 mV above its saturation voltage.
- The common-mode loop compares the replica output outr with (vrefp + vrefn)/2 and drives vbp. It is a differential-difference pair of lvt nfets with a 50 kohm degeneration resistor in each pair and 4/1 um tail devices, so that the 300 mV between vrefp and vrefn stays inside the linear range. vrefp and vrefn see only gates. C1 (20 MIM units) from vbp to vdd compensates it.
- A five-transistor follower drives vcmi, with a 25-unit MIM decoupling capacitor. Its input pair sits on gf, the g node of a second copy of the replica's stage 1, and its tail is mirrored from vbp, so it stays off until the common-mode loop has moved vbp and never kicks the loop's own nodes. The wake-up parts and their sizes are in `doc/bias_design.md`.
- While en is low, np, vbp, dm and bm are pulled to vdd, nb, su, xr, g, gf and the follower tail's gate to vss, and vcmi to vrefp. vrefp is within about 0.1 V of vcmi's working level, so vcmi starts near it at wake-up. g must not be held at vrefp, because R2 would then draw about 40 uA from vrefp into xr, which is held at vss.

RT1 (vbpo to vbp) and RT2 (vcmi to the follower gate vfb) are loop test points like RG1 and RG2.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| en | in | high enables, follows pd at once |
| vrefp, vrefn | in | gates only, set the output common mode |
| vbp | out | M7 and M8 gate, vdd while disabled |
| vcmi | out | top-plate reset voltage, vrefp while disabled |

## Results

All figures are from the schematic with `signoff sim signoff/hinres.toml BENCH --corner C`, except the rows marked as hand runs, which use the same decks and sign-off's ngspice settings in a scratch folder.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| \|beta/alpha\| (1/V^2) | 0.175 | 0.283 | 0.039 | amp_dc |
| beta/alpha sign | + | + | + | amp_dc, hand run |
| gain A | 5.03 | 4.88 | 5.15 | amp_dc |
| output common mode (V) | 0.888 | 0.875 | 0.901 | amp_dc |
| local loop phase margin (deg) | 88.4 | 86.7 | 89.9 | amp_loop |
| local loop unity gain (GHz) | 1.04 | 1.08 | 1.06 | amp_loop |
| common-mode loop phase margin (deg) | 63.5 | 69.8 | 65.9 | amp_loop log |
| vcmi follower phase margin (deg) | 69.1 | 72.3 | 67.8 | amp_loop log |
| settle_us | 0 | 0 | 0 | startup with `startup_settle.py` run on its output |
| final supply current (mA) | 1.80 | 1.48 | 2.22 | startup |
| amplifier power (mW) | 2.94 | 2.30 | 3.82 | hand run |
| bias power (mW) | 0.30 | 0.21 | 0.40 | hand run |
| vcmi (V) | 1.163 | 1.155 | 1.185 | hand run |
| power-down current, amplifier and bias (nA) | | | 0.75 | hand run, en low, pd high, inputs at vrefn |

The saturation margins (V_DS - V_DSAT) at the input common mode are at least 283 mV for M1, 138 mV for M3 and 629 mV for M7 over the three corners. M5 keeps 587 mV at ff with its drain at Vocm - 150 mV. The reference pins draw no current.

The bias current follows vdd - vcm during the supply ramp, so it is inside 1% of its final value when the ramp ends and settle_us reads 0. The core starts near vdd = 1.1 V.

## M3/M4 length sweep

amp_dc hand runs, with M3, M4 and the replica's M3 finger changed together and W/L held at 54.

| L3 (um) | tt \|beta/alpha\| | tt gain | ss \|beta/alpha\| | ss gain | ff \|beta/alpha\| | ff gain |
|---|---|---|---|---|---|---|
| 0.15 | 9.33 | 14.1 | 31.8 | 22.0 | 3.77 | 11.6 |
| 0.20 | 3.58 | 9.28 | 11.9 | 12.0 | 0.76 | 7.69 |
| 0.25 | 2.49 | 7.62 | 3.86 | 8.22 | 1.52 | 7.15 |
| 0.30 | 0.91 | 6.10 | 1.24 | 6.19 | 0.55 | 5.99 |
| 0.35 | 0.40 | 5.42 | 0.54 | 5.34 | 0.21 | 5.46 |
| 0.40 | 0.175 | 5.03 | 0.283 | 4.88 | 0.039 | 5.15 |
| 0.50 | 0.042 (-) | 4.54 | 0.088 | 4.27 | 0.135 (-) | 4.79 |
| 0.60 | 0.202 (-) | 4.07 | 0.032 | 3.76 | 0.323 (-) | 4.38 |

A minus sign marks a compressive amplifier. Shorter M3 raises the mirror ratio into M5 and the gain with it, and the amplifier turns strongly expansive. At L3 = 0.2 um, |beta/alpha| is 11.9 at ss. If only M3 and M4 are shortened and the replica is left at 0.4 um, the replica no longer matches and the output common mode falls to 0.3 V at tt (|beta/alpha| 12.4 at tt and 47.5 at ss).

The drain voltage of M3 is a second knob. At L3 = 0.4 um and tt, R2 lengths of 15, 16 and 17 um gave +0.41, +0.16 and -0.01, and 16 um was chosen.

## Design failures and fixes

- The first replica used devices of 1/16 the width of the amplifier devices. Narrow-width effects made its current 13% off. The replica now uses single fingers of the amplifier devices.
- A single long resistor for the replica load left out 31 head resistances and made the replica load 18% low. The load is now 32 R_L units in series.
- The follower's first pfet mirror (8/1) needed 1.45 V at 50 uA, which pushed the input device into triode and left vcmi 87 mV below g. The mirror is now 40/0.5 in 8 fingers.
- With M7 at L = 0.5 um, the amplifier's M7 sees 0.37 V more V_DS than the replica's, and the output common mode sat 36 mV below the replica. M7 is now 1 um long.
- Hand runs without sign-off's `ngbehavior=hsa` gave |beta/alpha| of 0.05 at tt where sign-off gave 0.41. Tuning is done with sign-off's settings.
- The follower tail was first 12 units of 4/2 in the core, which put about 1 pF of gate capacitance on nb and slowed wake-up. The core and tail units are now 2/1 and the tail is 24 units.

## Open items

- Wake-up at ss is slower than the 150 ns bias budget. In a hand run with en rising and both top plates (5 pF each) released from vrefn, the amplifier current is within 1% after 165 ns, the output common mode within 5 mV after 181 ns and vcmi within 1 mV after 252 ns. The follower slews the plates by 0.4 V, because vcmi is near 1.16 V and not 0.95 V.
- The loop test points RG1, RG2, RT1 and RT2 stay in the amp_loop testbench, each across its probe source, so they need no name in the extracted netlists. The bench relies on the net names gxm, vxm, gxp, vxp, vbpo and vfb, which extraction keeps.

## Wake-up changes

The figures in the tables above were made before the following changes, which were checked by amp_loop at
tt (local loop 88.3 deg, common-mode loop 63.6 deg, vcmi follower 66.9 deg) and by the stage's wake
bench.

- vcmi waits at vrefp, not at vss, while en is low. From vss the follower had to slew both top
  plates by more than 1 V after the replica came up, and vcmi settled to 1 mV only 290 ns after en.
  A first version also held g at vrefp. That drew 40.6 uA from vrefp through R2 in power-down (hand
  run of the operating point with en low) and did not settle faster, so g is held at vss again.
- The follower input pair went from 10/1 to 20/0.5 um and its tail from 24 to 48 units, for a faster
  linear settling with the top plates on vcmi.
- The common-mode loop's tail devices went from 2/1 to 4/1 um.

amp_loop now prints the common-mode loop and follower margins as `cm_phase_margin_deg` and
`vcmi_phase_margin_deg`, held to 60 deg by the project's rows bias_cm_stability and
vcmi_buffer_stability.

## Amplifier schematic

`xschem/residue_amp.sch` is drawn by hand: the signal path is wired, each pair is mirrored about the centre line (the inp half on the left), labels stand only for supplies, biases and ports (and name the wired inner nets vxm, vxp, gxm, gxp, s1, s2), and each size has its reason beside the device. The generator no longer writes it, and `make draw` would overwrite it. The kit's symbols write ad, as, pd and ps.

The netlist equals the generated one device by device (nets, models and every parameter, compared line by line after `make netlists`) with two changes:

- C1 and C2, the 20 fF wire estimates, are gone; the extraction gives the wiring.
- RG1 and RG2 are 0.51 um long, not 0.5 um. Magic's generator draws a res_high_po body 0.16 um shorter than its L, and Magic's rules (P+ poly.1a) refuse a body under 0.35 um, so 0.5 um cannot be drawn clean. The change adds about 0.6 ohm to each 100 ohm test point. The bias generator's RT1 and RT2 (5.73/0.5) will meet the same rule when they are drawn.

## Amplifier layout

`layout/residue_amp.tcl` draws the block with Magic's own sky130 device generators (`magic::gencell_makecell`) and wires it with painted rectangles; `make layout` runs it and writes `build/layout/residue_amp.gds`. The block is 39.3 x 63.7 um and mirror-symmetric about x = 0, apart from the metal4 rails of the capacitors. From the top:

- M7/M8 in an n-well with a vdd tap ring: eight 2-finger units, common centroid ABBAABBA, a 1-finger dummy at each end with every terminal on vdd.
- The resistors, all vertical and side by side in one array: RG1, a dummy, RL1, R_S, RL2, a dummy, RG2. R_S sits on the centre line between the two loads, 2.4 um from each; the dummies have both heads on the vss taps. The loads are not split into parts, since each extra part would add a head resistance that the 32-unit replica load does not have. A head meets its bus through a via on a metal1 tab beside it, because the generator covers the head with contacts.
- M1/M2 in eight 2-finger units ABBAABBA with dummies, and M9 and M10 at the two ends.
- M3/M4 in eight 2-finger units ABBAABBA with dummies.
- M5/M6 in sixteen 4-finger units over two rows, interdigitated ABABBABA in the first row and BABAABAB in the second, so the pair is also crossed between the rows.
- Below the ring, CS1 on the left with its bottom plate on s1 and CS2 mirrored on the right with its bottom plate on s2. The s1 and s2 trunks run down past the M5/M6 rows to their bottom plates. Each top plate reaches the far trunk on a metal4 rail, CS1's above the pair and CS2's below it, so the rails never cross. The generator's metal4 strip on each bottom plate is left unconnected.

Every nfet row lies between two vss tap strips of one ring, with its gate buses (metal2) above it and its drain buses below it. The m-side nets (vxm, s1, gxm, outp) run on metal3 trunks at the left edge and the p-side nets on mirrored trunks at the right. The order of the gxm/gxp and s1/s2 bus pairs alternates between rows, so each side gets the same wiring: outp and outn see 19.1 and 18.3 fF to vss, gxm and gxp 14.7 and 13.9 fF, and each gate node couples 5.7 (5.4) fF to its own output. The pd bus runs between the inp and inn buses: the inputs load the CDAC top plates, and with the buses side by side their 1.3 fF of coupling counted twice in the differential input and cut the ff trim span from 20.023% to 19.9997%. Apart, inp and inn couple by 0.5 fF, and each input sees about 4 fF of wiring in all. The whole extracted wiring is 279 fF. The capacitors and their trunks add 26 fF between s1 and s2 and about 7 fF from each of s1 (16.3 fF) and s2 (14.5 fF) to vss, leave the inputs' wiring unchanged, and move the capacitance of each output and gate node to vss by less than 0.3 fF. Ports are labelled on metal in the top cell, vdd and vss on the rings, the inner nets on their trunks, so that benches can probe them.

![layout](residue_amp_layout.png)

The picture is made by `$PYTHON_EXE layout/picture.py build/layout/residue_amp.gds doc/residue_amp_layout.png`.

`signoff run signoff/residue_amp.toml` passes drc (KLayout's deck and Magic's full rules), lvs (17 devices and 8 ports), pex and the planted fault `tests/faults/rs_contact.patch`, which drops the tab and via between R_S and the s1 bus and fails lvs. The amp_dc bench also holds bias_gen, and signoff counts a row of kind analog only when every block of its bench is extracted, so `signoff/residue_amp.toml` lists bias_gen with its layout too.

## Extracted amplifier

`signoff/hinres.toml` gives residue_amp its `layout` key, so every whole-stage row simulates the extracted amplifier. The figures of this section were taken while bias_gen was still its schematic. The figures, from `signoff sim signoff/hinres.toml amp_dc amp_loop --corner tt,ss,ff --samples 0`, with `--schematic` for the schematic column:

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| beta/alpha (1/V^2) | +0.124 | +0.093 | +0.133 | +0.149 | +0.0083 | -0.088 |
| gain A | 5.010 | 5.013 | 4.810 | 4.780 | 5.134 | 5.150 |
| output common mode (V) | 0.873 | 0.866 | 0.831 | 0.842 | 0.891 | 0.868 |
| local loop phase margin (deg) | 88.5 | 90.7 | 86.8 | 88.7 | 90.1 | 92.4 |
| local loop unity gain (GHz) | 1.05 | 0.84 | 1.13 | 0.91 | 1.06 | 0.85 |
| common-mode loop phase margin (deg) | 66.3 | 66.8 | 62.2 | 62.7 | 67.8 | 68.3 |
| vcmi follower phase margin (deg) | 66.8 | 66.8 | 72.5 | 72.5 | 66.1 | 66.1 |

The signs of beta/alpha come from a fit of the same runs' sweeps (a minus sign is compressive). The extraction keeps |beta/alpha| inside the architecture's budgets (1 at tt, 3 at ss and ff) at every corner, so M3/M4 were not retuned and the replica's R2 need not move: no tuning attempt was made. The wiring on the gate nodes lowers the local loop's unity gain by about 20% and adds 2 deg of margin. The function bench at tt gives a worst residue error of 0.854 mV (0.839 mV on the schematic) and no wrong code.

The whole stage with the extracted amplifier, from the full run `signoff run signoff/hinres.toml` of this commit (through `make test`, 1211 s on 8 shared cores; bias_gen, the arrays and the switches are still their schematics):

| row | limit | tt | ss | ff | schematic run before (tt, ss, ff) |
|---|---|---|---|---|---|
| stage_gain_error (%) | <= 0.39 | 0.095 | 0.051 | 0.073 | 0.143, 0.071, 0.074 |
| settling (mV at 8 ns) | <= 0.3 | 0.047 | 0.094 | 0.0023 | 0.016, 0.039, 0.0047 |
| wake_up (ns) | <= 200 | 165.5 | 205 | 165.4 | 165.5, 205, 165.4 |
| active_power (mW) | <= 5 at tt | 3.85 | | | 3.82 |
| sleep_current (uA) | <= 1 at ff | | | 0.955 | 0.955 |
| trim_step (%) | <= 0.4 | 0.3939 | 0.3958 | 0.3915 | 0.3942, 0.3962, 0.3919 |
| trim_span (%) | >= 20 | 20.088 | 20.165 | 20.003 | 20.105, 20.179, 20.023 |
| function_typical (mV) | <= 2.3 at tt | 0.854 | | | 0.839 |
| function_corners | 0 | 0 | 0 | 0 | 0, 0, 0 |
| output_common_mode (mV) | <= 100 | 35.7 | 58.3 | 34.6 | 28.7, 69.8, 11.4 |

The amplifier's input wiring takes 0.02% from the trim span at every corner, and at ff the span keeps only 0.003% (20.0027%, printed as 20.003); it read 19.9997% before the pd bus was moved between the inputs, which the figure's three decimals printed as 20.000 and passed. Settling at ss rises from 0.039 to 0.094 mV with the wiring on the gate and output nodes.

## Loop break on the extracted netlist

The extraction renumbers devices (RG1 became X100), so an `alter r.xamp.xrg1.rbody` in the deck finds nothing. The deck therefore leaves every test-point resistor in place across its probe source. Under voltage injection the resistor only draws the source's current, and under current injection it carries none, so the loop gain is the one measured with the resistor opened. The bias generator's RT1 and RT2 are treated the same way, and on the schematic at tt the common-mode loop reads 66.261 deg with and without the resistor opened.

## Output settling

With 0.5 pF on each output, the step response has one slow pole, R_L C_L, and the stage-1 poles add about 0.35 ns to it. In the settle bench at ss_hot (ss, 1.7 V, 85 C, high res and cap) the residue error fell by a factor of 2.5 per ns from the first nanosecond on, a time constant of 1.08 ns, and read 0.360 mV at 8 ns. R_L and the stage-2 current are tied to the output common mode and to the replica's 32 load units, so the pole itself cannot move.

CS1 and CS2 put C_S = 0.41 pF across R_S. The stage-1 current becomes (inp - inn)(1 + s R_S C_S)/R_S, whose zero sits near the output pole. R_S and R_L are the same res_high_po, so the zero follows the pole over the resistor corners. C_S follows the cap corner and the 0.5 pF load does not, so the pair moves apart by about 12% at the cap corners. An inexact cancellation leaves the slow tail, but with a much smaller amplitude. The MIM has no DC path, so the transfer curve, the gain, the output common mode and the supply current are unchanged.

We chose C_S with hand runs of the extracted amplifier alone, driven from ideal sources with a 60 mV differential step in 50 ps into 0.5 pF per side, and an ideal capacitor added between s1 and s2 in the extracted netlist. The figures are the error 8 ns after the step in mV:

| C_S (pF) | ss_hot | ff_high_rc | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | 0.471 | 0.349 | 0.109 | 0.172 | 0.048 |
| 0.30 | 0.156 | 0.113 | 0.035 | 0.058 | 0.016 |
| 0.45 | 0.050 | 0.031 | 0.011 | 0.017 | 0.006 |

Two 10/10 um units give 0.41 pF at nominal, 0.47 pF at the high cap corner and 0.36 pF at the low one. At ss with 0.47 pF the small-signal response peaks by 6%. The settle bench with the extracted amplifier, `signoff sim signoff/hinres.toml settle --corner C` (`crossings/hinres.toml` for the crossings), bias_gen extracted and every other block on its schematic:

| corner | settling before (mV) | settling (mV) | output common mode (mV) |
|---|---|---|---|
| tt | 0.077 | 0.0094 | 28.6 |
| ss | 0.135 | 0.0077 | 49.5 |
| ff | 0.019 | 0.0061 | 27.3 |
| ss_hot | 0.360 | 0.0269 | 47.9 |
| ff_high_rc | 0.241 | 0.0231 | 18.2 |
| ff_hot_low | 0.056 | 0.0164 | 70.7 |
| ff_cold | 0.018 | 0.0260 | 19.5 |
| ss_low_rc | 0.013 | 0.0016 | 73.5 |

The figures before are those of the README's CI run (tt, ss, ff) and of `doc/crossings.md`. We repeated the ss_hot run before the change and got 0.361 mV. At ss_hot the residue overshoots by 7.9 mV at 2 ns and rings once (5.3 mV at 3 ns), and from 4 ns on the error is under 0.5 mV at tt, ss, ff, ss_hot and ff_high_rc. Where the resistors are low and fast (ff, ff_cold) the zero leads the pole: at ff the error crosses zero near 8 ns and reaches -0.014 mV at 9 ns, and at ff_cold it crosses zero near 6.5 ns and stays under 0.03 mV, which reads 0.026 mV where the figure was 0.018 mV before.

The stage_gain bench reads the gain 8 ns into amplify, so the faster settling raises it by about 0.02%. At tt (`signoff sim signoff/hinres.toml stage_gain --corner tt`) the search now picks code 39 with an error of 0.158%, where the README's run picked code 38 with 0.168%, and code 38 now gives 0.189%. At ss and ff the codes stay 26 and 46, with errors of 0.033% and 0.143% (0.008% and 0.151% in the README's run). `trim_nominal` stays 38.

C_S loads the local loop at s1 and s2. From `signoff sim signoff/hinres.toml amp_loop --corner tt,ss,ff` (extracted), its phase margin is 76.7, 73.5 and 79.5 deg at tt, ss and ff, against 90.7, 88.7 and 92.4 deg without the capacitors (section on the extracted amplifier), and its unity gain falls from about 0.85 GHz to 0.57 to 0.61 GHz. At the five crossings (`signoff sim crossings/hinres.toml amp_loop`) it is 76.3 deg at ff_cold to 80.5 deg at ff_hot_low, against 89.8 to 93.2 deg in `doc/crossings.md`. The common-mode loop and the vcmi follower, both common-mode loops, read the same as before to 0.1 deg at every corner, since C_S carries no common-mode current.

The input capacitance does not change. In an AC hand run of the extracted amplifier at tt with the inputs driven differentially, each input takes 19.898 fF at 1 to 10 MHz in the extraction with the capacitors and in the one before them, and the extracted wiring on inp and inn is the same in both. The trim array's x is therefore not moved.

## Amplifier mismatch

Two rows of the project's own in `signoff/hinres.toml` draw 30 mismatch samples with fixed seeds at tt: amp_linearity_mismatch (every sample at most 4) and amp_offset (3 sigma about the mean at most 7 mV). amp_dc prints the input-referred offset as `offset_mv`, the differential input at which the fitted output crosses zero. Matched devices draw independently: the extracted netlist has each finger as its own device, and the schematic uses nf, never m. From `signoff sim signoff/hinres.toml amp_dc --corner tt --samples 30 -j 1` (20 minutes), with the amplifier and the bias generator extracted:

| row | result | limit | status |
|---|---|---|---|
| amp_linearity_mismatch | 0.016 to 0.808 1/V^2 over 30 samples | 4, every sample | met |
| amp_offset | -15.2 to 13.8 mV, sigma 8.88 mV, mean 0.6 mV, 3 sigma 26.6 mV (printed as 27.2 mV, the mean plus 3 sigma) | 7 mV | missed, pending |
| (output common mode) | 0.716 to 0.986 V, sigma 61 mV | | from the bias replica's mismatch |

The offset misses by a factor of three. Hand runs on the schematic, each device's gate shifted by 1 mV (or one R_L raised by 10 ohm), give its weight at the input. The kit's matching constants give each device's sigma: 3.356 mV um for the nfet and 5.856 mV um for the pfet over the square root of the finger area, and for the nfet a further factor for short and narrow fingers (1.43 for a 2/0.3 um finger, 1.28 for 2.7/0.4), which the extracted netlist applies finger by finger; 2.06% um for the res_high_po body and 6.3% over the square root of the width for its head.

| pair | weight at the input | sigma of one device | sigma at the input, pair |
|---|---|---|---|
| M1/M2 (16/0.3, 2 um fingers) | 1.00 mV/mV | 2.19 mV | 3.1 mV |
| M3/M4 (21.6/0.4, 2.7 um fingers) | 1.80 mV/mV | 1.46 mV | 3.7 mV |
| M5/M6 (64/0.3, 2 um fingers) | 1.83 mV/mV | 1.10 mV | 2.8 mV |
| M7/M8 (48/1) | 1.50 mV/mV | 0.85 mV | 1.8 mV |
| RL1/RL2 (1.41/5) | 0.109 mV/ohm | 15 ohm (1.06%) | 2.3 mV |
| total | | | 6.3 mV |

The sum, 6.3 mV, falls short of the 8.9 mV of the 30 samples (a 30-sample sigma is known to about 13%), so the weights or the matching constants understate some pairs. The attempts below measure the pairs directly. 7 mV at 3 sigma allows 2.3 mV for the whole amplifier, and four of the five pairs are over it alone. Meeting the row needs every pair several times larger in area with wider fingers, R_L much wider (its head mismatch falls only with width), a lower weight for M3/M4 and M5/M6 (a smaller gm5 R_L for the same gain), or an offset trim. Each of these moves the bias replica, the gain and the settling.

### Attempts at the offset

We tried the area route in five steps. Each attempt is a scratch copy with the amplifier's schematic and the replica's fingers in the bias generator changed together, run with `signoff sim signoff/hinres.toml amp_dc --corner tt --samples 10 --schematic -j 1` (10 samples, not 30, to keep each run near 3 minutes; 10 samples know sigma to about 22%). The seeds are the same in every run, so sample n of one attempt pairs with sample n of the others. The costs come from hand runs of the same schematics at tt without mismatch: the supply current of the amplifier and bias generator, the input capacitance per side at 1 MHz, and the error 8 ns after a 60 mV step of the amplifier alone into 0.5 pF (the step bench of the section on output settling) at ss_hot. None of the attempts is landed, and the replica changes were made only in the scratch copies.

| attempt | change (replica change) | sigma (mV) | 3 sigma (mV) | gain | \|beta/alpha\| nominal, worst sample | supply (mA) | input (fF) | step error at ss_hot (mV) |
|---|---|---|---|---|---|---|---|---|
| 0 | none, the landed schematic | 9.06 | 27.2 | 5.01 | 0.124, 1.43 | 1.94 | 14.8 | 0.0025 |
| 1 | M1/M2 32/0.6 in 4/0.6 um fingers (replica M1 finger 4/0.6) | 8.23 | 24.7 | 4.96 | 0.144, 0.485 | 1.95 | 39.0 | 0.0004 |
| 2 | RL1/RL2 2.82/10 (replica load 32 units of 2.82/10) | 8.43 | 25.3 | 4.52 | 0.014, 0.803 | 2.13 | 14.6 | 0.0029 |
| 3 | 1 and 2, and M5/M6 128/0.6 in 4/0.6 um fingers (replica M5 finger 4/0.6) | 4.99 | 15.0 | 6.99 | 1.14, 2.71 | 1.93 | 40.9 | 2.34 |
| 4 | 3, and M3/M4 43.2/0.8 in 5.4/0.8 um fingers, M7/M8 96/2 in 12/2 um fingers (replica M3 finger 5.4/0.8, M7 finger 12/2) | 4.74 | 14.2 | 4.74 | 0.135, 0.284 | 2.11 | 38.8 | 0.150 |
| 5 | M5/M6 as in 3 alone, R_S 1.41/9.7 to bring the gain back | 7.94 | 23.8 | 5.69 | 5.98, 12.7 | 1.76 | 15.1 | 3.14 |

The costs follow the devices. The larger input pair adds 24 fF to each input, which moves the trim array's x. The wider loads have half the head resistance, so R_L falls, the gain drops by 10% and the replica loop raises the current by 9%. The longer M5/M6 raise the mirror ratio K (gain 7.0) and put four times the gate capacitance on V_X, which raises the step error at 8 ns from 0.003 mV to 2 to 3 mV in attempts 3 and 5. Attempt 4 brings the gain back through the longer M3/M4, and its step error is still 60 times that of the landed schematic.

Four times the area of every pair halves the offset, as expected from area alone, and leaves 14.2 mV, twice the limit. Attempts 1 and 2 each take less than 1 mV from sigma, so no single pair carries the offset. Meeting 7 mV by area would take about 16 times the area of every matched device at the same current: the input pair alone would then load each top plate with about 140 fF, and M5/M6 would put about 3 pF of gate capacitance on each V_X, which the local loop and the settling cannot carry. Attempt 5 shows the other side of it. A longer M5/M6 alone changes the mirror ratio K, and with R_S lengthened to bring the gain back toward 5 the two cubic terms no longer cancel (|beta/alpha| 6.0 at tt), so each geometry change to stage 2 needs a new M3/M4 length as well.

The offset row is therefore out of reach within this amplifier. What remains is an offset trim, for instance a small trimmed current into V_X on each side, which needs trim pins or a calibration the stage does not have. The amplifier is left as designed and amp_offset stands open.


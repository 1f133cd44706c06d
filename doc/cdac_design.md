# Capacitor arrays and phase generator

The schematics of `cdac_slice`, `trim_array` and `top_switch` are written by `xschem/draw/arrays.py` (`make draw`), which holds their sizes. `python3 xschem/draw/arrays.py xschem PAD` redraws them with another count of whole pad cells.

## CDAC

Each side of the CDAC holds Cs = 224 MIM unit cells (cap_mim_m3_1, 3 x 3 um, about 19.8 fF). The leaf cell `cdac_slice` is a half slice of 14 cells per side with its own switches and drivers. `spice/cdac.spice` places two half slices on each of d1 to d7, which makes the seven unit slices of 28 cells, and one more half slice with d tied to vdd and one with d tied to vss. After the DAC phase the top plates carry topp - topn = att x (Vdac - Vin) with Vdac = (D - 3.5) x 75 mV. The DAC ratios depend only on every half slice being equal, so the cell count per slice does not enter Vdac.

The unit count was first written as a parameter of the slice. xschem writes the top cell's `.subckt` line without parameters, and signoff runs ngspice in HSPICE compatibility mode, which rejects an instance parameter that the `.subckt` line does not declare. We therefore keep the slice fixed and compose the unit slice from two of them. The switch and driver sizes below are per half slice.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| vinp, vinn | in | input, sampled on the bottom plates while phi1 is high |
| vrefp, vrefn | in | DAC references |
| topp, topn | inout | top plates, shared by every slice |
| phi1 | in | track |
| phi2_b | in | DAC phase, active low |
| d | in | 1 puts the p bottom plate on vrefp and the n bottom plate on vrefn, 0 the reverse |

All six bottom-plate switches are native nfets (nfet_03v3_nvt). A transmission gate of nfet_01v8 and pfet_01v8 was tried first and fails at ss, 1.7 V and -40 C. With both bodies on the rails, its resistance at W = 6/12 um is 31 kohm at 0.9 V and 61 kohm at 0.95 V, because both devices are near threshold in the middle of the signal range. A native nfet of 6/0.5 um stays between 290 and 400 ohm over 0.75 to 1.05 V at ss and between 390 and 450 ohm at ff, so one device type serves the input and both references. Its gate at 0 V leaves it off with Vgs of -0.75 V or less.

| device | size (W/L in um) | reason |
|---|---|---|
| Cp, Cn | 14 unit cells, one instance each | half slice, every cell draws its own mismatch |
| Mip, Min | native 3/0.5 | input switch, about 0.2 um per cell |
| Mhp, Mlp, Mln, Mhn | native 3/0.5 | reference switches, same scaling |
| Mop1, Mop2, Mzp1, Mzp2 | pfet 2/0.25 | NOR pull-up driving two switch gates |
| Mon1, Mon2, Mzn1, Mzn2 | nfet 0.5/0.15 | NOR pull-down |
| Mdp, Mdn | 0.84/0.25, 0.42/0.15 | d inverter |
| Cbpp, Cbpn | 9.38 fF | metal3 bottom plates of the 14 cells to substrate, 0.67 fF per cell |
| Cwtp, Cwtn | 1 fF | wire estimate on each top plate |
| Cwph | 3 fF | wire estimate on phi1 |

The estimates are typical values, and each is multiplied by sw_fox_cap so that it follows the cap corner (see the trim array section).

The gates `one` = NOR(phi2_b, d_b) and `zero` = NOR(phi2_b, d) drive the reference switches. The port list is vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d, since the native switches need no complementary phases, so every reference switch turns on one gate delay after phi2_b falls.

Every pfet of the slice is 0.25 um long. At 0.15 um the kit's pfet_01v8 leaks 48 nA per um of width at ff and 85 C with Vgs = 0, while at 0.25 um it leaks 4.4 pA per um (a DC operating point of one device, `ngspice` on the kit's ff models). In power-down phi2_b is held high, so one 2 um pull-up of every half slice sits off across the full supply.

The CDAC cells face their metal3 plate toward the bottom plate (c1 on botp and botn). The metal3 plate's capacitance to substrate is then driven by the input and reference switches and does not load the top plate. The kit's MIM model leaves it out, so Cbpp and Cbpn add it as plain capacitors. The combined library declares a metal3 interconnect model (mcm3f) but not its parameter cm3f, so that model cannot be used.

## Top switch

`top_switch` (ports vdd vss topp topn vcmi vrefp trk pd) shorts topp to topn and ties both to vcmi while trk is high. The short is a native 24/0.5 um nfet in four fingers and each plate reaches vcmi through a native 24/0.5 um nfet. vcmi sits near 1.16 V with the present bias generator, where a 1.8 V transmission gate would again be nearly off at ss. While pd is high, two native 8/0.5 um nfets in two fingers hold the plates, and vcmi through the plate paths, at vrefp, about 0.1 V under vcmi's working level, so wake-up moves them little. A native passes vrefp with pd at vdd and brings both plates and vcmi from 0.7 V to within 20 mV of vrefp in 8 ns at ss, 85 C, so the stage wakes from the same plate level after power-up, after a long power-down and after pd raised mid-conversion.

## Trim array

Bit i of `trim_array` is 2^i unit cells in series with an nfet_01v8 switch of 2^i x 0.42 um to vss, so each residual scales with its bit. A set bit adds its cells to the top plate and lowers the gain, so code 127 is the lowest gain. Every cell is its own instance (`Ct6[63:0]` and so on), so each draws its own mismatch.

The metal3 plate of every trim cell faces the top plate (c1 on top) and the capm plate faces the switch. The metal3 plate's capacitance to substrate is then a fixed load on the top plate and is not in series with an off cell. The off residual holds only the switch junction and the via and strap to the switch. Since every cell of a side has its metal3 plate on the same net, the 127 cells share one metal3 plate, with the capm plates at a 4 um pitch. The estimates are capacitors scaled with the bit and with the field capacitance of the cap corner (below).

| device | value | what it stands for |
|---|---|---|
| Cbp0 to Cbp6 | 0.26 fF per cell, top to vss | the shared metal3 plate to substrate, 16 um^2 of area per cell at the 4 um pitch (0.20 fF) and the edge of a plate of about 48 x 44 um (0.06 fF per cell) |
| Cwb0 to Cwb6 | 0.1 fF per cell, bottom node to vss | via stack and strap from the capm plate to the switch |
| Cwt | 5 fF, top to vss | route from the trim array to the CDAC top plate |
| Cpad | 13 cells, top to vss | pad, metal3 plate on vss so that its substrate capacitance is shorted |
| Cpart | one chain of four cells in series, top to vss | a quarter cell of pad that follows the MIM corner |
| Cbpp0, Cbpm0_1 to Cbpm0_3 | 0.67 fF each | the isolated metal3 plates of the chain's cells |

The partial cells are chains of cells in series, with an always-off minimum nfet on each middle node, which gives the node a DC level like an off trim bit, and one metal3 plate load on each middle node.

### Estimates at the cap corners

The combined library moves the MIM by +18% and -16% between the cap corners, and it scales field-oxide capacitance by sw_fox_cap, 1.19 at cap high and 0.81 at cap low, which the kit applies to its poly-to-substrate parasitic. A metal plate or wire couples to the substrate through the same field oxide and the dielectrics above it, and the kit's older interconnect corners (`libs.tech/ngspice/parameters`) move metal3 to field by -19% and +29% in area and by -13% and +17% in fringe. Every metal estimate of `cdac_slice` and `trim_array` (plates, straps and wires) is therefore written as its typical value times sw_fox_cap. At tt the values are unchanged. If the fringe moved only by the older -13% at cap low, the estimates on one top plate would be about 4 fF larger at ss_low_rc, which lowers x by at most 0.1%.

### Setting the pad

We set the pad from x = Ct / C0, taken from the end points of the attenuation table as x = (att(0) / att(127) - 1) / 127. The step row holds while x / (1 + x) at code 0 is at most 0.4% and the span row while x is at least 0.003937. Bit 0 carries a slightly larger residual than the other bits, so the largest step is a little under x / (1 + x), and the step row closes near x = 0.00402 instead of 0.004016. Each cell of pad moves x by about -0.44%.

What still does not follow the MIM corner is about 1.8 cell values on each top plate (1.0 from the top switch and 0.8 from the amplifier input) and the off residual of the trim switches, about 2.5% of a cell per cell. These move x by about 1.25% between cap low and cap high. By our estimate the off residual weighs about four times more than the top switch and amplifier, because it lowers every bit's step as well as adding to C0, so a further gain needs a smaller residual per cell on every bit, bit 0 included. With the earlier fixed estimates, runs at ss and ss_low without the top switch or without the amplifier narrowed the cap-corner spread by only 0.14 and 0.11 points of x. Fast, hot transistors raise x and slow, cold ones lower it by about another 0.4%. The table gives the trim testbench (`signoff sim signoff/hinres.toml trim --corner C`, and `crossings/hinres.toml` for the crossed corners), with the schematic arrays and the extracted amplifier and bias. x is given against the middle of the window, 0.003977.

| corner | process, res and cap, vdd, temp | x from the middle | step_pct | span_pct |
|---|---|---|---|---|
| tt | tt, typical, 1.8 V, 27 C | +0.06% | 0.3960 | 20.172 |
| ss | ss, high, 1.7 V, -40 C | +0.49% | 0.3977 | 20.241 |
| ff | ff, low, 1.9 V, 85 C | -0.36% | 0.3940 | 20.104 |
| ss_hot | ss, high, 1.7 V, 85 C | +0.24% | 0.3969 | 20.201 |
| ff_hot_low | ff, low, 1.7 V, 85 C | -0.37% | 0.3939 | 20.102 |
| ff_cold | ff, low, 1.9 V, -40 C | -0.11% | 0.3953 | 20.144 |
| ss_low_rc | ss, low, 1.7 V, -40 C | -0.81% | 0.3924 | 20.031 |
| ff_high_rc | ff, high, 1.9 V, 85 C | +0.85% | 0.3989 | 20.299 |

x moves by 0.85% between ss and ff and by 1.66% between ss_low_rc and ff_high_rc, against a window of about 2.1%. The pad of 13 and a quarter cells centres the two crossings. The span at ss_low_rc is then 0.031 points over its limit and the step at ff_high_rc 0.0011 points under its own, each about 0.2% of x from the edge of the window. In this table x is taken from span_pct. The corners sf and fs, which held with the earlier pad, were not run again.

## Trim testbench

`benches/trim.sp` holds the bottom plates on the inputs (phi1 high) with the top switch open, so the AC ratio (topp - topn) / (vinp - vinn) at 1 MHz is Cs over the whole top-plate capacitance. The real `residue_amp` with `bias_gen` loads the plates, with 0.5 pF on each output. A 10 Mohm resistor from each plate to vcmi gives the open plates their operating point. It is in quadrature at 1 MHz and moves the real part of the ratio by under 7 ppm, nearly alike at every code. The deck writes the ratio at all 128 codes to `trim_att.txt`, and `benches/trim_steps.py` prints step_pct, span_pct and att_mid (the ratio at code 64). The script fails on a table with missing rows, a non-positive or non-finite ratio, or a gain that rises from code 0 to code 127.

Every operating point of this testbench needs gmin stepping, because the extracted amplifier and bias generator do not converge from ngspice's initial guess. The deck therefore solves few of them. Each trim bit is a branch from a top plate to AC ground, and both arrays take the same code, so the differential admittance (vinp - vinn) / (topp - topn) is the sum of a term for code 0 and one term per set bit. The deck solves code 0 and each bit alone, builds the other 120 codes from them and solves code 127 directly as a check. If the built code 127 misses the direct one by more than 1 ppm, the deck prints closure_ppm and writes no table, so the row fails. The deck uses ngspice's KLU solver, which saves about 40% of their CPU time (table below). The deck also gives every node 10 Gohm to ground (rshunt), because without it some operating points at 85 C settled on a state about 180 ppm apart from the others, and code 127 missed its built value by 222 ppm at ff_high_rc. With it the check holds at tt, ss, ff, the rows' own crossings and the five crossed corners, and it still fails at tt and at ss_low_rc when either is run at 85 C, which no row does.

We checked the built tables against solved ones. At tt with the earlier pad, 24 codes solved one by one (the bits, the carries and ten others) agree with the built values to 0.003 ppm, and the 128-code table of the earlier deck, which wrote each ratio with six digits, agrees to 0.8 ppm. The KLU tables agree with the default solver's to 0.0002 ppm at tt, ss, ff, ss_low_rc and ff_high_rc. For two mismatch samples (seeds 1 and 16) the largest step agrees with the earlier deck to 0.0001 points, the rounding of its six digits.

The CPU time of one `signoff sim` call (user time, including signoff's own preparation) on the shared machine:

| bench and corner | earlier deck (s) | 9 operating points (s) | and KLU (s) |
|---|---|---|---|
| trim, tt | 497 | 46 | 29 |
| trim, ss | 430, ngspice alone | 44 | 27 |
| trim, ff | 415, ngspice alone | 44 | 22 |
| trim, ss_low_rc | did not finish in 10 minutes | 54 | 22 |
| trim_carries, tt, 20 samples | 1065 | 698 | 389 |

The earlier deck solved 129 operating points per corner and trim_carries 14 per sample. At ss and ff it was run by hand on the netlists of the present design, so its figure there is ngspice alone, and it gave the same table as the new deck to within its six digits (0.8 ppm). The step figures of the two decks differ by 0.00004 points there, which that rounding explains.

## Trim mismatch

The combined library draws the MIM value as ca x wc x lc x (1 + AGAUSS(0, 1, 1) x sw_mm_cmim / sqrt(wc x lc x mult)), with sw_mm_cmim = 0.47% um. `mult` is a parameter of the model's subcircuit and the kit's xschem symbol never writes it, while `m` only copies the one drawn value. A bit drawn as one instance with `MF=64 m=64` therefore moved all 64 cells by one cell's sample. Setting `mult` equal to `m` would give the right spread for the sum, but the symbol has no field for it. We place one instance per cell instead (xschem's instance arrays), so each cell draws its own value. This adds 127 small subcircuits per trim array and 14 per half slice.

The kit holds two MIM mismatch data sets:

- the combined library's sw_mm_cmim of 0.47% um (labelled as charge-based capacitance measurement data), 0.149% for one 3 x 3 um cell;
- the `sky130_fd_pr__cap_mim_m3_1` model file outside the combined library, 2.8% / sqrt(W L MF), about 0.93% for one cell.

The row `trim_step_mismatch` uses the first, because sign-off simulates the combined library and its mismatch switch draws from that data set alone. The row runs the trim testbench at tt over 20 samples with signoff's fixed seeds, and the largest of all 127 steps must hold trim_step <= 0.4% in every sample. The carry figures below come from an earlier deck, `trim_carries`, which built the 13 codes of the carries (2^j - 1 to 2^j) from the same 9 operating points. Once the trim testbench built all 128 codes from those operating points, the second deck only repeated its work, so it was removed.

| carry | nominal (%) | 20 samples, combined data (%) |
|---|---|---|
| 0 to 1 | 0.3962 | 0.3953 to 0.3973 |
| 1 to 2 | 0.3950 | 0.3936 to 0.3967 |
| 3 to 4 | 0.3921 | 0.3903 to 0.3944 |
| 7 to 8 | 0.3861 | 0.3816 to 0.3885 |
| largest | 0.3962 | 0.3957 to 0.3973 |

These come from `signoff sim signoff/hinres.toml trim_carries --corner tt` with the earlier deck and the nominal trim run at tt (schematic arrays, extracted amplifier and bias). The largest step of any sample is 0.3973, 0.0027 points under the limit, and the nominal 1 to 2 carry is 5 sigma under it. With the model file's 0.93% per cell, an earlier run with the 11-cell pad stepped by more than 0.4% in 8 of 20 arrays (largest 0.4065). The nominal step at tt sits only 1% under the limit because the span row holds x near the top of its window, so no pad gives the carries margin against that data set. That run used a scratch copy of the deck that sets sw_mm_cmim = 0.0293 (0.93% for one cell), run with `signoff sim` on a configuration outside the project, and it was not repeated for the present pad.

## Power-down current

We split the power-down current by block with a scratch copy of the sleep testbench at ff, 85 C, in which every block of `hinres`, `residue_path` and `sub_adc` reaches vdd, vrefp and vrefn through its own 0 V source. Each figure is the average over the last four clock periods, as in `benches/supply_current.py`. The vdd total of this deck is 12% to 14% lower than the testbench figure, which averages the written waveform instead of the simulator's own points. The reference pins draw 0.58 nA at vrefp and return 0.15 nA at vrefn, before and after.

| block | vdd before (nA) | vdd after (nA) |
|---|---|---|
| CDAC, 16 half slices | 827.7 | 0.35 |
| sequencer | 4.47 | 4.47 |
| phase generator | 3.95 | 3.95 |
| comparators, seven | 1.47 | 1.47 |
| output buffers, eight | 1.15 | 1.06 |
| residue amplifier | 0.69 | 0.69 |
| bias generator | 0.16 | 0.16 |
| pd inverter | 0.04 | 0.04 |
| trim arrays, top switch, ladder | 0 | 0 |
| total | 839.6 | 12.2 |

The output buffers differ only because the comparators hold other decisions in the two runs.

Nearly all of it was the 0.15 um pfets of the CDAC switch drivers. With them at 0.25 um, `signoff sim signoff/hinres.toml sleep --corner ff` gives sleep_ua = 0.0147 (it gave 0.955 before).

## Phase generator

`spice/phase_gen.spice` uses only sky130_fd_sc_hd cells. The first gate is NAND(clk, run). With run low its output is held high, so nothing behind it toggles. track_early is an a21oi whose second input is run, so with run low the stage waits in track: phi1e and phi1 high, phi2 low and lat low. The comparators are then reset and idle, and the top plates sit on vcmi as soon as the bias is enabled, before run rises.

- track_early is NOR(gated clock, delayed amplify) while run is high, in an a21oi_4. It falls two gate delays after the clock and rises only after amplify has fallen and a clkdlybuf4s25 delay has passed.
- phi1e is track_early through buf_4, and lat is track_early through inv_16. The two paths leave the same node with about the same delay, so the comparators and the top plates sample together. lat was inv_12 until the comparators' input dummies grew to 4.8 um, which added about 150 fF to lat and moved lat 0.17 ns behind phi1e at ss with low res and cap.
- phi1 is track_early after a clkdlybuf4s25 and a clkdlybuf4s50, through buf_8. It opens the bottom plates only once the comparators have decided (see `doc/sub_adc_design.md`).
- amplify is NOR(hold_b, delayed phi1), where the delay is one more clkdlybuf4s15. phi2_b comes from inv_4 on the same node.
- The DAC does not follow phi2 alone. Each slice connects a plate to a reference only when phi2 is high and its comparator's up or down output has risen, so it never acts on the decision of the previous conversion.

The dlygate4sd3 cell must not be used. Its hvt pfet bin has negative Dsub and Pclm at ss and -40 C, and ngspice stops with a fatal model error.

Timing from the settle testbench in the clean-clone CI run of this design, with lat on inv_16 (`signoff run signoff/hinres.toml`, amplifier and bias extracted, the other blocks from their schematics), with live decisions at 1 mV of overdrive. Times are in ns from the falling clock edge to each signal's crossing of vdd / 2, except the skew.

| signal | tt | ss | ff |
|---|---|---|---|
| lat rising against phi1e falling (aperture skew) | 0.011 | 0.068 | 0.010 |
| comparator 4 decided (up or down at vdd / 2) | 1.00 | 1.35 | 0.84 |
| phi2 rising | 1.25 | 1.73 | 1.03 |

Comparator 4 decides before phi2 rises at every corner, even at 1 mV of overdrive. A slower decision would only delay its slice, because the slice waits for up or down, so the DAC never moves twice. The project's rows phi2_delay (at most 2.0 ns) and aperture_skew (at most 0.1 ns) hold these figures. These times come from the kit cells' netlists, without junction areas or wire loads. With the cells' extracted parasitics phi2 starts later, and at ss it fails the 2.0 ns of phi2_delay, so amplify there is shorter than 8 ns.

## Tracking

The same transient gives the bottom-plate error 100 ps before phi1e falls, with vinp = 1.0 V and vinn = 0.8 V behind 25 ohm, D = 6 and trim code 64. The bottom plates start each track phase from the reference levels.

| figure | tt | ss | ff |
|---|---|---|---|
| differential bottom-plate error (mV) | 0.031 | 0.082 | 0.012 |
| common-mode bottom-plate error (mV) | 0.32 | 0.54 | 0.19 |
| topp - topn 100 ps before phi1e falls (mV) | 0.006 | 0.008 | 0.004 |
| topp - topn at the end of amplify (mV) | -9.66 | -9.71 | -9.62 |

The common-mode error is the top-plate common mode still settling towards vcmi and does not enter the residue. The top-plate swing at the end of amplify is about 2% smaller than the AC ratio predicts (about -9.83 mV with the 50 fF stand-in). We have not yet separated this into gain and offset. A gain error is taken up by the trim code, while an offset of this size (0.2 mV at the amplifier input) would use about 1 mV of the residue budget.

## Results

The arrays and the top switch are simulated from their schematics, since they are not laid out, and the amplifier and bias generator from their extracted layouts.

| figure | tt | ss | ff | limit | command |
|---|---|---|---|---|---|
| trim.step_pct (%) | 0.3960 | 0.3977 | 0.3940 | <= 0.4 | `signoff sim signoff/hinres.toml trim --corner C` |
| trim.span_pct (%) | 20.172 | 20.241 | 20.104 | >= 20 | same |
| trim.att_mid | 0.72797 | 0.72904 | 0.72686 | | same |
| trim.step_pct, 20 samples (%) | 0.3954 to 0.3971 | | | <= 0.4 every sample | `signoff sim signoff/hinres.toml trim --corner tt -j 6` |
| sleep.sleep_ua (uA) | | | 0.0145 | <= 1 | `signoff sim signoff/hinres.toml sleep --corner ff` |
| stage_gain trim code | 38 | 25 | 46 | | `signoff sim signoff/hinres.toml stage_gain --corner C` |
| stage_gain.error_pct (%) | 0.132 | 0.132 | 0.124 | <= 0.39 | same |

The stage_gain search at tt picks code 38 (gain 4.0053, error_pct 0.132), where code 39 gives 3.9914. `trim_nominal` in `spice/hinres.spice` is 39, 0.21% under gain 4 at tt, and with it the function testbench at tt gives residue_error_mv = 0.522 and code_errors = 0. These figures and the table's stage_gain rows come from the clean-clone CI run on commit 1829a76, and the trim rows from `signoff sim` runs of the same design. When Cs went from 240 to 224 cells the attenuation fell from about 0.96 to about 0.91 and the code moved from 57 to 38. A scratch copy of the function testbench with the trim code at 38 then gave residue_error_mv = 0.41 and code_errors = 0 at tt. With the trim range centred on the new attenuation, code 0 reaches gain 4 with an amplifier gain of 4.38 and code 127 with 6.59, which covers the amplifier's 4.88 to 5.15 over the three corners.

The stage_gain search runs its codes in two ngspice sessions (`benches/session.py`) that load the deck once; each later code alters the seven trim pins (`alter vtrim0 = 1.8` and so on) and runs the transient again, which saves the 30 to 40 s of model expansion of each fresh whole-stage run. At tt (`signoff sim signoff/hinres.toml stage_gain --corner tt`) the sessions give the same four gains as fresh runs of the same decks: 4.63081, 4.00266, 3.98875 and 3.06520 at codes 0, 39, 40 and 127, and code 39.

Other rows were rerun at ss on the new arrays with the stale code 57 (`signoff sim signoff/hinres.toml BENCH --corner ss`): settle gives error_mv = 0.047, function gives code_errors = 0 (with residue_error_mv = 10.0 from the gain error of the stale code) and wake gives wake_ns = 205, as before.

## Design failures

- **Plate loads with 15-cell half slices.** With Cs = 240 the metal3 plate loads added about 4.6 cell values to each top plate, and the pad was only 2.5 cells. With the pad cut to half a cell, x still read 0.003893 at tt (-2.11% from the middle, span 19.82%). No pad can reach the window, so we cut the half slices to 14 cells (Cs = 224) and grew the pad to 11 cells, which leaves room to centre x.
- **Metal3 plates toward the switches.** With the metal3 plate of every trim cell on its switch node, the 0.67 fF sits in series with every off cell and the off residual grows from about 2.5% to about 6% of a cell. At a pad of 11 cells x read -2.95% at tt, -1.66% at ss and -4.47% at ff. That spread of 2.8% is wider than the whole window, so no pad can hold it. The metal3 plates now face the top plate.
- **Two-finger trim switches.** Bits 1 to 6 with two fingers halve the drain junction per cell, but bit 0 must stay a single minimum device and keeps the larger residual. The 1 to 2 carry then stepped 0.4005% against 0.3978% for the 0 to 1 step at tt (pad 10.5), about 0.7% of x lost at every low carry, more than the narrower corner spread gained. Every switch has one finger again.
- **One mismatch draw per bit.** `MF=64 m=64` without `mult` drew bit 6 as one cell's sample, 8 times too wide. Every cell is now its own instance. In the 20-sample run the sigma of the 63 to 64 carry is 0.0041 points, of the order of the 0.0055 expected from 127 independent cells at 0.149% and far from the 0.03 that a shared draw would give.
- **Power-down current.** The sleep row read 0.955 uA at ff, 85 C against 1 uA, 0.83 uA of it from the CDAC drivers' 0.15 um pfets. At 0.25 um the whole stage draws 0.0147 uA.
- **Crossings of transistor and passive corners.** With fixed metal estimates the span row read 19.936% at ss_low_rc and the step row 0.4009% at ff_high_rc. The non-tracking capacitance (trim residual, metal3 plates, top switch, amplifier input and wiring) moved x by 2.77% between them, against a window of about 2.1%. The metal estimates now follow the cap corner, the trim cells share one metal3 plate and the pad is 13 and a quarter cells, which narrows the spread to 1.66%. The attempts are listed in `doc/design_failures.md`. An extraction of the drawn array at the cap corners is still needed to confirm the estimates.

## Later changes

- The top-plate short was 8/0.5 um and each plate's path to vcmi 2/0.5 um. The function bench showed a
  residue error of about -0.45% of the input step from the previous conversion, because the plates
  could not reset within a track phase through about 600 ohm (differential) and 3.5 kohm (common
  mode) with 5 pF per plate. Both are now 24/0.5 um.
- The power-down clamps hold the plates at vrefp instead of vrefn, so the plates start 0.1 V from vcmi
  at wake-up instead of 0.4 V.
- The unused ports phi1_b and phi2 of `cdac_slice`, trk_b of `top_switch`, and the phase generator's
  outputs phi1e_b, phi1_b and phi2 with their buffers were removed. The phase generator's ports are
  vdd vss clk run phi1e phi1 phi2_b lat.

## Pad after the amplifier was drawn

With the extracted amplifier on the top plates, trim_span at ff fell to 19.996% with the 11-cell pad. The pad is now 10 whole cells and two chains of three cells in series, 10 and two thirds cells, which raises x by about 0.13%. The trim testbench then gives a step of 0.3961, 0.3997 and 0.3916% and a span of 20.176, 20.320 and 20.008% at tt, ss and ff (`signoff sim signoff/hinres.toml trim`, schematic arrays, extracted amplifier and bias). Both rows hold by less than 0.1% of their limits, and one chain of three cells alone moved x the wrong way, because it adds to C0 where the two chains replace a whole cell. The pad has since become 13 and a quarter cells, with the shared metal3 plate and the estimates that follow the cap corner (see the trim array section).


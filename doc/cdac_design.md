# Capacitor arrays and phase generator

The schematics of `cdac_slice`, `trim_array` and `top_switch` are written by `xschem/draw/arrays.py` (`make draw`), which holds their sizes.

## CDAC

Each side of the CDAC holds Cs = 240 MIM unit cells (cap_mim_m3_1, 3 x 3 um, about 19.8 fF). The leaf cell `cdac_slice` is a half slice of 15 cells per side with its own switches and drivers. `spice/cdac.spice` places two half slices on each of d1 to d7, which makes the seven unit slices of 30 cells, and one more half slice with d tied to vdd and one with d tied to vss. After the DAC phase the top plates carry topp - topn = att x (Vdac - Vin) with Vdac = (D - 3.5) x 75 mV.

The unit count was first written as a parameter of the slice. xschem writes the top cell's `.subckt` line without parameters, and signoff runs ngspice in HSPICE compatibility mode, which rejects an instance parameter that the `.subckt` line does not declare. We therefore keep the slice fixed at 15 cells and compose the unit slice from two of them. The switch and driver sizes below are per half slice.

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
| Cp, Cn | 15 unit cells | half slice |
| Mip, Min | native 3/0.5 | input switch, 0.2 um per cell, about 0.2 ns with the cell |
| Mhp, Mlp, Mln, Mhn | native 3/0.5 | reference switches, same scaling |
| Mop1, Mop2, Mzp1, Mzp2 | pfet 2/0.15 | NOR pull-up driving two switch gates |
| Mon1, Mon2, Mzn1, Mzn2 | nfet 0.5/0.15 | NOR pull-down |
| Mdp, Mdn | 0.84/0.15, 0.42/0.15 | d inverter |
| Cwtp, Cwtn | 1 fF | wire estimate on each top plate |
| Cwph | 3 fF | wire estimate on phi1 |

The gates `one` = NOR(phi2_b, d_b) and `zero` = NOR(phi2_b, d) drive the reference switches. The port list is vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d, since the native switches need no complementary phases, so every reference switch turns on one gate delay after phi2_b falls.

## Top switch

`top_switch` (ports vdd vss topp topn vcmi vrefp trk pd) shorts topp to topn and ties both to vcmi while trk is high. The short is a native 24/0.5 um nfet in four fingers and each plate reaches vcmi through a native 24/0.5 um nfet. vcmi sits near 1.16 V with the present bias generator, where a 1.8 V transmission gate would again be nearly off at ss. While pd is high, two minimum nfet_01v8 devices hold the plates at vrefp, about 0.1 V under vcmi, so wake-up moves them little.

## Trim array

Bit i of `trim_array` is 2^i unit cells in series with an nfet_01v8 switch of 2^i x 0.42 um to vss, so each residual scales with its bit. A set bit adds its cells to the top plate and lowers the gain, so code 127 is the lowest gain. An off bit leaves the switch's drain junction in series with its cells. The trim testbench measures an effective step of 0.9797 unit for bit 0 and 0.9809 for bit 6 at tt, so the residual is 2.07% of a unit for bit 0 and 1.95% for the larger bits. The bit-0 switch is already the minimum nfet, so the 2% target is missed by 0.07% on that bit.

The pad is 2.5 unit cells per plate. Two whole cells go from top to vss, and the half is two cells in series. The half keeps the pad on the MIM corner, which a non-MIM capacitor would not. An always-off minimum nfet (Mhalf) on the middle node gives that node a DC level, because without it the operating point of the testbench is singular and ngspice falls back on gmin stepping with a wrong top-plate voltage.

We set the pad from x = Ct / C0, taken from the end points of the attenuation table as x = (att(0) / att(127) - 1) / 127. The window is 0.003937 to 0.004016 with its middle at 0.003977.

| corner | x with 2.5 cells of pad | from the middle | C0 in units of Cs / 240 |
|---|---|---|---|
| tt | 0.003974 | -0.08% | 246.8 |
| ss | 0.003991 | +0.34% | 246.3 |
| ff | 0.003956 | -0.54% | 247.4 |

Each cell of pad moves x by about -0.41% at every corner. The fixed non-MIM load on each plate (amplifier input, top switch, wire estimates) is about 1.8 units at tt, or 0.7% of C0. A change of the amplifier input or of the wiring moves the pad, so the trim testbench must be rerun whenever `residue_amp` or the top-plate wiring changes.

## Trim testbench

`benches/trim.sp` holds the bottom plates on the inputs (phi1 high) with the top switch open, so the AC ratio (topp - topn) / (vinp - vinn) at 1 MHz is Cs over the whole top-plate capacitance. The real `residue_amp` with `bias_gen` loads the plates, with 0.5 pF on each output. A 1 Gohm resistor from each plate to vcmi gives the open plates their operating point and changes the ratio by under 1e-9. The deck writes the ratio at all 128 codes to `trim_att.txt`, and `benches/trim_steps.py` prints step_pct, span_pct and att_mid (the ratio at code 64). The script fails on a table with missing rows, a non-positive or non-finite ratio, or a gain that rises from code 0 to code 127.

Every operating point of this testbench needs gmin stepping, so a corner takes about 2 minutes at tt and 4 minutes at ss and ff.

## Phase generator

`spice/phase_gen.spice` uses only sky130_fd_sc_hd cells. The first gate is NAND(clk, run). With run low its output is held high, so nothing behind it toggles, and phi1e, phi1, phi2 and lat stay low with their complements high.

- phi1e is NOR(gated clock, delayed phi2) through buf_4, so it falls two gate delays after the clock and rises only after phi2 has fallen and a clkdlybuf4s25 delay has passed.
- phi1 is phi1e's internal node after a clkdlybuf4s25 delay, through buf_8.
- phi2 is NOR(hold_b, delayed phi1), where the delay is a clkdlybuf4s50 and a dlymetal6s6s. phi2_b comes from inv_4 on the same node.
- lat is NOR(phi1e node, hold_b) through buf_4, so it rises after phi1e falls and falls as soon as the clock rises.

A scratch transient at ff with run low and clk running keeps every output within 10 uV of its rail.

The dlygate4sd3 cell must not be used. Its hvt pfet bin has negative Dsub and Pclm at ss and -40 C, and ngspice stops with a fatal model error.

Timing at the fifth clock period, clk through 50 ohm with 200 ps edges, loaded by the whole CDAC, both trim arrays, the top switch, 50 fF per top plate and 100 fF on lat. Times are taken at vdd / 2 and are in ps.

| interval | tt | ss | ff | need |
|---|---|---|---|---|
| clk fall to phi1e fall | 305 | 405 | 257 | |
| phi1e fall to phi1 fall | 291 | 384 | 237 | >= 150 |
| clk fall to phi2 rise | 1275 | 1823 | 1007 | <= 2000, about 1200 at ss |
| clk fall to phi2_b fall | 1327 | 1846 | 1069 | <= 2000 |
| phi1 fall to phi2 rise | 679 | 1034 | 512 | >= 150 |
| phi1 fall to reference switch gate rise | 845 | 1224 | 656 | >= 150 |
| clk rise to phi2 fall | 295 | 400 | 242 | |
| phi2 fall to phi1e rise | 417 | 603 | 337 | >= 150 |
| phi2 fall to phi1 rise | 777 | 1136 | 655 | >= 150 |
| phi1e fall to lat rise | 210 | 328 | 181 | |
| clk rise to lat fall | 365 | 478 | 313 | |

phi2 rises 1.0 ns after the edge at ff, earlier than 1.2 ns. The comparators' 1.2 ns is their ss figure, and a delay chain that gives 1.8 ns at ss cannot also give 1.2 ns at ff, because the cells are about 1.8 times faster there.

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

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trim.step_pct (%) | 0.3954 | 0.3971 | 0.3933 | <= 0.4 |
| trim.span_pct (%) | 20.150 | 20.218 | 20.076 | >= 20 |
| trim.att_mid | 0.77526 | 0.77632 | 0.77397 | |

The trim figures come from `signoff sim signoff/hinres.toml trim --corner tt` (and ss, ff) on the schematics. The timing and tracking figures come from a scratch transient of `phase_gen` and the CDAC on the schematics with the kit's corner models, outside signoff. Margins on both trim rows are small (0.003 points on step at ss and 0.08 points on span at ff), so any change of the top-plate load must be followed by the trim testbench at all three corners.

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
- With the wider top switch the trim bench gives step_pct 0.392 and span_pct 20.027 at ff
  (`signoff sim signoff/hinres.toml trim --corner ff`).
- The full sign-off run gives 0.955 uA in power-down at ff, 85 C, against the 1 uA limit, nearly all
  of it from vdd. The switch drivers of the 16 half slices use 0.15 um pfets, which leak about 48 nA
  per um at ff, 85 C, and are the likely main part of it. The current has not been broken down by
  block yet. Lengthening those pfets to 0.25 um, as in the comparator, is the first step if margin is
  needed.

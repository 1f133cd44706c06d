# Sub-ADC design notes

The sub-ADC is a resistor ladder, fourteen samplers and seven dynamic latched comparators. The ladder divides vrefp - vrefn into eight equal segments of 37.5 mV, and comparator k compares the input against refp = tk and refn = t(8-k), so its threshold is (k - 4) x 75 mV differential. Each comparator reads its input and its two taps through samplers of its own, which phi1e opens together with the CDAC's top plates. Its outputs d1 to d7 form a thermometer code that rises with the input. The composition is `spice/sub_adc.spice`, and the leaf cells are `xschem/comparator.sch`, `xschem/sampler.sch` and `xschem/ladder.sch`.

## Ports

| cell | ports, in order |
|---|---|
| `comparator` | vdd vss inp inn refp refn lat q up down |
| `sampler` | vss vinp vinn trk sp sn |
| `ladder` | vdd vss vrefp vrefn en t1 t2 t3 t4 t5 t6 t7 |
| `sub_adc` | vdd vss inp inn vrefp vrefn en trk lat d1 to d7, u1 to u7, n1 to n7 |

q is 1 when (inp - inn) > (refp - refn) at the rising edge of lat, and it holds its value while lat is low. up and down are the decision itself: both are low while lat is low and until the latch resolves, and then one of them rises. They drive the DAC slices of their comparator (uk and nk in `sub_adc`), so a slice never switches on the previous conversion's q. The ladder conducts while en is high. The ladder does not use vdd. A sampler follows vinp and vinn on sp and sn while trk is high and holds them once trk falls. In the stage trk is phi1e.

## Samplers

The CDAC samples when phi1e opens its top plates, and while it tracks, the voltage across its capacitors lags the input pins by 0.437, 0.475 and 0.386 ns at tt, ss and ff. If the comparators read the pins, two errors follow:

- The seven comparators draw channel charge from the pins when lat rises, while the top switch is still turning off, so part of it lands in the CDAC's sample.
- They decide on a later instant of the input than the one the CDAC holds, by the CDAC's lag.

The first gave the residue an error that followed the DAC level (see Design failures). The second is up to 22 mV at a full-scale 25 MHz input.

Each comparator therefore holds its input on a sampler of its own. It also holds its two taps on a second sampler of the same cell, so that whatever the comparator does to its inputs at lat, it does alike to its input pair and its reference pair:

- A sampler is two nfet_03v3_nvt switches of 1.5 / 0.5 um and 11 MIM units (3 x 3 um, 218 fF) from each side to vss. The switches are the CDAC's input device at half its width, so the lag follows the CDAC's over corners. An AC probe of the stage in track at 5 MHz gives 0.444, 0.459 and 0.405 ns at tt, ss and ff, so the two lags differ by +7, -17 and +19 ps.
- trk is phi1e itself. Each switch opens when phi1e falls through its source voltage, which is vinp, vinn or a tap, between 0.75 and 1.05 V. The top switch opens at vcmi, 1.17 V. The samplers therefore open a little after the top plates, 37 ps at tt and 30 to 47 ps at the other corners and crossings with the settle testbench's input near 0.9 V, and that testbench reports it as the aperture skew.
- lat follows phi1e through three inverters (inv_2, inv_8 and two inv_16 in parallel for the 1 pF of tails, reset devices and dummies). It reaches 10% of vdd about 0.25 ns after the last sampler has opened at tt. The project's row latch_after_sampling holds this margin above zero at every corner.
- The comparators' kick at lat stays on their own capacitors. It no longer reaches the pins, the CDAC or the other comparators. Before the reference samplers, the regeneration of the comparators far from their threshold pulled the shared taps by up to 16 mV during the decision of the one at its threshold. With only the inputs held, that moved comparators 1 and 7 beyond the +-16 mV bracket of the thresholds testbench.
- All four dummies of a comparator are now 4.8 um, because the input and reference pairs see the same held network.

The structure was read against the plan's timing before it was built. That reading moved the samplers from a buffer of their own onto phi1e itself, so that nothing but the switches' source voltages sets when each one opens, and it asked for the order of lat and the samplers to be held at every corner, which the row latch_after_sampling now does.

The seven input samplers, with the comparators behind them, load each input pin with 1.79 pF, so a pin carries 6.55 pF while tracking, against about 5 pF in the plan's port table (AC probe at 5 MHz, tt). Each tap carries two samplers, about 0.56 pF, beside its 0.5 pF decoupling capacitor.

## Comparator

The comparator is a StrongARM latch with two input pairs on one clocked tail (M0). inp and refn drive the left side (M1, M2) and inn and refp the right side (M3, M4), so the left side wins when inp + refn > inn + refp. While lat is low, M9 to M12 pull the latch outputs and the pair drains to vdd and the tail is off, so the cell draws no static current. When the input and reference common modes are equal, both sides carry the same gate voltages at the trip point, so the large differentials of comparators 1 and 7 add no systematic threshold error.

Each latch output drives one inverter (M13 to M16), whose outputs are up and down. They set a NOR SR latch (M17 to M24) that holds q through the reset phase, and each also drives two DAC slice inverters, an equal load on both sides. We use the inverters because an SR latch driven directly by outl and outr loads them by an amount that depends on its own state, which showed as hysteresis (see below).

Four dummy nfets (M25 to M28) sit on inp, inn, refp and refn with their source and drain tied to lat. While lat is low their channels are on, and when lat rises the channel charge returns to the gate net at the same time as the input devices draw theirs. This cancels most of the charge that the input devices draw from the held nodes.

| devices | size (W/L, um) | reason |
|---|---|---|
| M1 to M4 input pairs | 8 / 0.6 | offset sigma about 4.8 mV at tt |
| M0 tail | 4 / 0.15, nf = 2 | decision in under 1 ns at ss |
| M5, M6 latch nfets | 2 / 0.15 | |
| M7, M8 latch pfets | 2 / 0.15 | |
| M9 to M12 reset | 1 / 0.15 | reset well within 10 ns |
| M13, M15 inverter pfets | 1.5 / 0.25 | low leakage at ff, 85 C |
| M14, M16 inverter nfets | 0.5 / 0.15 | equal loads on outl and outr |
| M17, M18, M21, M22 latch pfets | 3 / 0.25 | low leakage at ff, 85 C |
| M19, M20, M23, M24 latch nfets | 1 / 0.15 | |
| M25 to M28 dummies | 4.8 / 0.6 | equal on all four gates, which the samplers hold alike (see Samplers) |

The comparator has no long internal net, so its schematic carries no wire estimate.

## Ladder

The string is eight res_high_po segments (W = 1.41 um, L = 11.8 um, about 3 kohm each, 24 kohm in all), so it draws 12.5 uA at tt and no more than 14.1 uA at the sign-off corners. One nfet switch (M1, 80 / 0.15, nf = 8) sits between the bottom of the string and vrefn. Its gate sees about 1 V of drive when en is high, and when en is low it is held off with vgs = -0.75 V, so the string leaks only about 11 pA at ff, 85 C. A pfet at vrefp would have needed several times the width for the same on-resistance. With a single switch at the bottom, its resistance adds a small common-mode shift to the taps, and the threshold error it causes is Rsw / (8 R) of the threshold, below 1 mV at every corner.

Each tap has a 0.5 pF MIM capacitor (25 units of 3 x 3 um) to vss to hold it against kickback. With the dummies in place a larger capacitor gains little, and it would slow the ladder at wake-up.

## Results

The offset figure comes from the comp_offset testbench run by sign-off. The other figures come from hand runs of the schematic netlists outside the benches, with the same source impedances and loads as comp_offset (input 25 ohm and 5 pF per side, references 10 ohm, lat 50 ohm with 200 ps edges, each output loading two kit inverters and 10 fF).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| comparator offset sigma, 30 samples | 4.95 mV | | | 6 mV (limit 10 mV) |
| comparator offset, no mismatch | -0.05 mV | -0.05 mV | -0.05 mV | |
| decision time, +1 mV (q rises) | 0.78 ns | 0.98 ns | | 1.2 ns at ss |
| decision time, -1 mV (q falls) | 0.57 ns | 0.69 ns | | |
| energy per conversion, one comparator with its load, q toggling | 0.38 pJ | | | |
| ladder current | 12.5 uA | 11.3 uA | 14.1 uA | 20 uA |
| comparator 7 threshold error from the ladder | -0.31 mV | -0.80 mV | -0.25 mV | 2 mV |
| sub-ADC current in power-down (ladder open, lat low) | | | 2.7 nA | 0.2 uA |

Offset figures were made by `signoff sim signoff/hinres.toml comp_offset --corner tt` (30 seeded samples, the row's own setting) and by `--corner ss --samples 0` and `--corner ff --samples 0` for the nominal value. The bisection step is 0.1 mV, so the nominal values are zero within the step. The decision time is measured from lat to q at half supply, after a decision of the opposite sign. Seven comparators toggling at 50 MS/s take 0.13 mW at tt, against 0.2 mW in the budget. The power of the lat driver is not included.

Kickback was measured as the trip point of one comparator inside the whole sub-ADC, driven as above, against the same comparator with ideal references and inputs.

| comparator (threshold) | tt | ss | ff |
|---|---|---|---|
| 4 (0 mV) | -0.02 mV | | |
| 5 (+75 mV) | +1.78 mV | | |
| 6 (+150 mV) | +2.29 mV | +2.40 mV | +2.07 mV |
| 7 (+225 mV) | -1.01 mV | -0.13 mV | -2.03 mV |

These errors include the static tap error of the ladder. The worst is 2.4 mV, against 5 mV for ladder and kickback together in the error budget. The comparators below comparator 4 were not run, and they are expected to mirror those above it (comparator 1 gave +1.0 mV at tt in an earlier run with 0.15 um pfets).

## Thresholds in the stage

The thresholds testbench (`benches/thresholds.py`, a command bench) finds every comparator's threshold inside the stage without the sequencer: residue path, bias, phase generator and sub-ADC, the input through 25 ohm per side, the references through 10 ohm. It bisects all fourteen thresholds at once, seven rising and seven falling, five halvings of a +-16 mV bracket about (k - 4) x Vref / 4, so the step at the end is 1 mV. The rising and the falling tests run side by side in two ngspice sessions (`benches/session.py`): each loads its deck once, and every later halving alters the two input sources (`alter @vdiffp[pwl]`) and runs the transient again, so the kit's models are parsed and expanded twice per corner instead of ten times. The rising run starts from -300 mV and tests comparators 1 to 7 in order, so every tested comparator last decided low, and the falling run starts from +300 mV and goes down. The decision is read on d1 to d7 2 ns before the end of amplify, and an output between 10% and 90% of vdd fails the run. A threshold whose bracket never left one end gives no value. Vref is read at the pins. The project's row subadc_threshold holds the worst error to 10 mV: with three comparator sigmas (18 mV, held by the row comparator_offset_budget) it stays inside the sub-ADC's 28 mV share of the 37.5 mV redundancy.

Threshold errors in mV from nominal with the samplers, from `signoff sim signoff/hinres.toml thresholds --corner C --samples 0` at ss and ff (amplifier and bias extracted, other blocks on their schematics) and, at tt, from the same bench on a scratch copy of the stage with the same circuit and a +-32 mV bracket (six halvings, 1 mV step). Each figure is the middle of a 1 mV bracket.

| comparator | nominal (mV) | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|---|
| 1 | -225 | -0.69 | -2.69 | -0.67 | -3.67 | -0.71 | -2.71 |
| 2 | -150 | -1.62 | -3.62 | -1.61 | -3.61 | -1.64 | -2.64 |
| 3 | -75 | -1.56 | -1.56 | -1.56 | -1.56 | -1.57 | -1.57 |
| 4 | 0 | +0.50 | +0.50 | +0.50 | +0.50 | -0.50 | -0.50 |
| 5 | +75 | +1.56 | +1.56 | +1.56 | +1.56 | +1.57 | +1.57 |
| 6 | +150 | +3.62 | +1.62 | +3.61 | +1.61 | +2.64 | +1.64 |
| 7 | +225 | +2.69 | +0.69 | +3.67 | +0.67 | +2.71 | +0.71 |

The worst errors are 3.62, 3.67 and 2.71 mV at tt, ss and ff, and 2.66 mV at ss, 85 C, against the row's 10 mV. The thresholds still sit slightly outward, but no longer grow with k beyond comparator 2. Comparators 1, 2, 6 and 7 differ by 1 to 3 mV between their rising and falling tests, and the rising tests of comparators 6 and 7 and the falling tests of 1 and 2 lie further out. The reference samplers reconnect to the taps at the start of track carrying the charge that the previous decision moved, and the taps settle through the ladder (about 6 kohm and 1 pF) within the 10 ns of track only to a few mV. This is the largest term left.

Before the samplers every threshold sat outward, by up to 9.6 mV at ss and 11.60 mV at the ff_high_rc crossing, and the error grew with k. The seven comparators read the pins, and their kick at lat moved the pins (differential and common mode) and the shared taps during the decisions. The 4.8 um input dummies had cut a first 9.6 mV at tt to 7.6 mV, and driving the heavier lat from inv_16 gave back 1 mV. The probe that led to the samplers is in `doc/design_failures.md` (Comparators' channel charge in the CDAC's sample, and Taps pulled by the other comparators once the inputs were held).

### Time step

The thresholds bench keeps the transient of the other whole-stage decks, `tran 20p ... 0 50p` with ngspice's default tolerances, because a coarser step moves the figure. The input pins carry the comparators' kick through 25 ohm and the sampling capacitance, a time constant near 50 ps, and with the default reltol of 1e-3 the kick is integrated to within about a millivolt. Runs of the whole bisection at tt, no mismatch, amplifier and bias extracted (`signoff sim signoff/hinres.toml thresholds --corner tt`, scratch copies of the bench with the step or the tolerance changed):

| maximum step | reltol | worst error at tt (mV) | timepoints per run | CPU per run |
|---|---|---|---|---|
| 200 ps | 1e-3 | 10.62 | 1105 | not timed |
| 100 ps | 1e-3 | 9.62 | 1798 | not timed |
| 50 ps | 1e-3 (the bench) | 8.62 | 3367 | 200 s |
| 50 ps | 1e-4 | 8.62 | 3929 | not timed |
| 200 ps | 1e-4 | 8.62 | 2415 | 175 s |
| 25 ps | 1e-3 | same brackets after four halvings; the fifth did not finish in 40 minutes | 6587 | not timed |

At 100 and 200 ps every threshold moved outward by one or two 1 mV steps. At 50 ps the figure agrees with both tighter settings to the bisection step, so 50 ps stands. 200 ps with reltol 1e-4 saves only 12% of the CPU, and was checked at tt alone, so it was not taken. The CPU column comes from one round-0 deck run three times side by side on an otherwise loaded machine, and a fourth row with trtol = 1 (156 s) was not checked for its thresholds. A session that alters the sources gives the same waveform as a fresh run, sample for sample: all ten records of the bisection at tt, from a session run and from fresh runs of the same decks, are identical.

## Redundancy budget

The next stage takes +-300 mV, and an ideal sub-ADC leaves at most 4 x 37.5 = 150 mV of residue. What the sub-ADC and the amplifier add must therefore stay under 37.5 mV at the stage input at 3 sigma. We add the systematic terms as measured and the random terms in quadrature, at each corner's own amplifier gain A, because the amplifier's offset reaches the stage input multiplied by A / 4.

- Systematic threshold error: the worst of the thresholds testbench.
- A fast input: the fast_input testbench converts 32 samples of a coherent full-scale sine at 23.4375 MHz (44 mV/ns at its zero crossing), placed near the fastest slope of the thresholds, and prints the largest residue scaled to a stage gain of 4. Its excess over 150 mV holds the threshold error that those samples met together with what is left of aperture and tracking.
- Comparator offset: 3 sigma of comp_offset's 30 samples at tt, 14.9 mV (sigma 4.95 mV with the 4.8 um dummies on all four gates).
- Amplifier offset: 3 sigma of amp_dc's 30 samples at tt, 17.9 mV at the amplifier's input, times A / 4.

| term (mV at the stage input unless marked) | tt | ss | ff | ff_hot_low | ss_low_rc |
|---|---|---|---|---|---|
| amplifier gain A (model bench, amp_dc) | 5.02 | 4.80 | 5.16 | 5.33 | 4.97 |
| systematic threshold error | 3.62 | 3.67 | 2.71 | 2.71 | 3.73 |
| largest residue at 23.4375 MHz (mV of residue) | 155.0 | 151.3 | 147.4 | 145.5 | 132.0 |
| comparator offset, 3 sigma | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 |
| amplifier offset x A / 4, 3 sigma | 22.5 | 21.5 | 23.1 | 23.9 | 22.2 |
| random terms in quadrature | 26.9 | 26.1 | 27.5 | 28.1 | 26.7 |
| residue at 3 sigma, static: 4 (37.5 + threshold + random) | 272.3 | 269.1 | 270.7 | 273.2 | 271.9 |
| residue at 3 sigma, fast: largest residue + 4 x random | 262.8 | 255.7 | 257.2 | 257.9 | 239.0 |

The figures come from `signoff sim signoff/hinres.toml B --corner tt,ss,ff --samples 0` for B = thresholds (tt from the scratch copy above), model and fast_input, from `signoff sim crossings/hinres.toml` with the same benches at the crossings, and from the 30-sample rows comp_offset and amp_dc at tt, with the amplifier and the bias extracted and every other block on its schematic. Both stay under 300 mV at every corner. The ff_hot_low and ss_low_rc columns are the crossings with the highest amplifier gain and the largest threshold error. The amplifier gains at the crossings come from the model bench there, and the offsets were measured at tt alone. Before the samplers the same budget reached about 316 mV. The project's row fast_input_residue holds the largest residue to 187 mV, which is 300 mV less four times the random terms at A = 5.33. Note that 3 sigma on each of seven comparators covers about 98% of dies.

## Testbench

comp_offset finds the trip point of comparator 4 (refp = refn = t4, taken from the ladder) by bisection on the differential input, in one ngspice run. The bracket is -50 to +50 mV and it is halved 10 times. The input is set with `alter` on two DC sources, so that the mismatch sample is never drawn again. Each transient first makes a decision at least 100 mV below the point under test, so that q starts at 0, and then reads q 9 ns after the second rising edge of lat.

The deck prints `offset_mv` only when q is below 10% of vdd at the low end of the bracket and above 90% at the high end, and when every decision in the search is within 10% of a rail. A stuck, inverted or undecided comparator, or an offset beyond 50 mV, gives no value. `tests/test_comp_offset.py` runs the deck in ngspice with behavioural stand-ins from `tests/cases/` and checks that known offsets of +7.3 and -12.4 mV are recovered within one step, that stuck, inverted, undecided and out-of-range comparators give no value, and that a missing comparator fails.

Each sample takes about 16 CPU seconds, so the 30-sample row costs about 8 CPU minutes.

## Design failures

- Late decision. lat came from NOR(track_early, hold_b) through buf_4, 0.97 ns after phi1e at ss, and comparator 4 decided 2.36 ns after the clock edge with 1 mV of overdrive while phi2 began at 1.62 ns. The DAC first followed the q that the output latch still held from the previous conversion and then reversed. lat then came from the same node as phi1e through a single inverter, and the DAC slices switch on up and down, which stay low until the decision. lat now follows phi1e itself through three inverters (see Samplers), and a late decision only delays the DAC, which the settle testbench covers with 1 mV of overdrive.

- Hysteresis from the output latch. A NAND SR latch driven directly by outl and outr made the comparator keep its previous decision up to at least 5 mV of input. The input capacitance of the NAND gates depends on the state of the latch, so the latch outputs saw unequal loads. Inverters between the latch and a NOR SR latch removed it.
- Kickback onto the ladder. Without the dummies, comparator 7 tripped at 199.9 mV instead of 225 mV at tt. At the rising edge of lat the input devices form their channels, and the device on the higher tap draws more charge (about Cox W L times the tap difference), which pulls t7 - t1 down by up to 20 mV within 200 ps. The dummies on every gate input cancel this. The error falls to about -1 mV at W = 2.6 um. Dummies of 4 and 8 um gave +13 and +53 mV, so the cancellation depends on the dummy width and must be checked again if the input devices change.
- Leakage in power-down. With 0.15 um pfets in the inverters and the SR latch, one comparator drew about 0.4 uA at ff, 85 C, because a 1 um pfet of 0.15 um length leaks about 48 nA there, against 4 pA at 0.25 um. All pfets that hold a static level now have L = 0.25 um.

## Open items

- Decision time, kickback, energy, ladder current and power-down current have no testbench of their own yet. They come from the hand runs above, made before the samplers.
- The input pins carry 6.55 pF while tracking, against about 5 pF in the plan's port table.
- comp_offset takes about 8 CPU minutes for 30 samples, against 3 in the plan's CI estimate.

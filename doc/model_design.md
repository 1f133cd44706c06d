# Real-number model

`model/hinres.sv` is the stage as a real-number SystemVerilog model. It runs in Icarus (`iverilog -g2012`) and takes its parameters from block simulations of the drawn and schematic blocks at the same corner, so that it can carry records that are too long for the transistors (the SNDR of a coherent sine, later the logic testbench).

## Equations

The model uses `rtl/sequencer.sv` itself for bias_en, run and ready, so the model and the logic are the same. At every falling clock edge while run is high it converts:

- vin = vinp - vinn and Vref = vrefp - vrefn, taken at the pins at the edge.
- Comparator k (1 to 7) fires when vin > (k - 4) Vref / 4. These thresholds are ideal and never fitted, so a displaced ladder tap in the stage cannot be absorbed by the model.
- D is the number of comparators that fire, d is the thermometer code, and Vdac = (D - 3.5) Vref / 4.
- att = Cs / Ctop = 1 / (RATIO0 + the sum of WEIGHTi over the set trim bits).
- The amplifier input is x = att (vin + n - Vdac), where n is a seeded normal sample of rms NOISE. The noise enters the residue only, because the redundancy absorbs it in the comparators.
- vod = ALPHA (x - OFFSET) + BETA (x - OFFSET)^3, and voutp, voutn = OCM +- vod / 2 through the amplify phase.

During track the top plates are shorted, so the outputs sit at x = 0. In power-down d is 0 and both outputs are at VDD, where the amplifier's loads pull them.

| parameter | block run | how |
|---|---|---|
| ALPHA, BETA, OFFSET, OCM | `benches/amp_dc.sp` on the extracted amplifier and bias generator | the cubic fit of amp_dc over +-50 mV, rewritten about its zero crossing; the square term is dropped and printed |
| RATIO0, WEIGHT0 to WEIGHT6 | `benches/trim.sp` on the CDAC, both trim arrays with their plate estimates, the top switch, amplifier and bias | 1/att at code 0 and at each one-bit code; the other 120 codes must close to 100 ppm (they close to 1.7 ppm) |
| NOISE | `.noise` of the extracted amplifier and bias, and an AC run of the trim circuit | see Noise below |

`benches/block_fits.py` runs the amp_dc and trim decks themselves, behind the corner's header and netlist, so the model and the rows amp_linearity and trim_step read the same sweep and the same table.

## Model testbench

`benches/model.py` is one command bench that lists the stage's blocks. At each corner it does the following:

1. It loads the whole stage in an ngspice session, from its running state with run and en held high and no sequencer, so no run spends 200 ns waking up. The amp_dc, trim and amplifier noise decks run beside it.
2. It takes the trim code whose model gain ALPHA att(k) is nearest 4.
3. It runs the stage at that code along a ramp of 32 conversions, four per code at 9.375 and 28.125 mV either side of each code centre, so every point stands at least 9.375 mV from an ideal threshold. One lead conversion at the first point is not judged, because the latches leave the operating point undecided. The sampled kT/C deck runs beside it.
4. It runs the model in Icarus with the same code on the differential input and reference that the transistors saw at their pins at each sampling edge.
5. It prints the table of both, `residue_error_mv` (the worst difference of the residues), `code_differences`, and the parameters.
6. It runs the model, with its noise, on a coherent sine of 1024 conversions and 101 cycles at 98% of full scale, through an ideal 7-bit back end over +-Vref with no digital correction, and prints `sndr_db`.

One corner costs about 10 CPU minutes, 9 of them for the 33 whole-stage conversions (`signoff sim signoff/hinres.toml model --corner tt --samples 0` took 9.2 minutes of wall time and 9.7 of CPU).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so NOISE is an estimate and not a simulated figure. It adds two terms in quadrature at the stage input:

- The amplifier: `.noise` of the extracted amplifier with its bias generator, biased at vcmi with 0.5 pF per output and driven by an ideal differential source, because the top plates drive it from capacitors. The output noise is integrated from 10 kHz to 100 GHz (under 0.2% of it lies above 10 GHz) and referred back through the low-frequency gain and att.
- The sampling: the top-plate charge is frozen when the top switch opens, so the input-referred variance is 2kT Ctop / Cs^2 = 2kT / (Cs att). Cs att is measured as the change of the capacitance at an input pin when the top switch opens, at 1 MHz in the trim circuit at the chosen code, which cancels the bottom-plate parasitic.

Each run first checks that the kit's resistors make noise in `.noise`. One res_high_po resistor of the amplifier's R_L gives 4kTR from its measured resistance to 1 ppm at tt, ss and ff, and the run refuses a figure outside half to twice that.

| figure | tt | ss | ff |
|---|---|---|---|
| amplifier output noise (mV rms) | 1.87 | 1.74 | 1.96 |
| amplifier, at its input (uV rms) | 372 | 364 | 379 |
| Cs att (pF) | 3.52 | 4.36 | 2.86 |
| kT/C at the stage input (uV rms) | 48.4 | 38.3 | 58.5 |
| NOISE, at the stage input (uV rms) | 469 | 438 | 492 |

The amplifier noise is about four times its 120 uV budget in the plan, while kT/C meets its 100 uV. A split of the output noise by device at tt, from one hand deck, gives at 10 MHz 44% from the feedback devices M3 and M4, 21% from M1 and M2, 18% from M5 and M6, 12% from the stage-1 pfet sources and 5% from R_S, and 59% of it is flicker noise. The gain is 3 dB down near 0.8 GHz, far above what 8 ns of settling needs, and 6 to 8% of the variance lies below 1 MHz. Only the stretch row model_sndr sees the noise, and it holds at 51.2 dB or more, so the amplifier noise stays an open item (`signoff/pending`, amp_noise_budget).

## Results

From `signoff sim signoff/hinres.toml model --corner tt --samples 0` and `--corner ss,ff --samples 0` on this design, which has the sub-ADC's samplers, with the residue amplifier and the bias generator extracted and every other block on its schematic. signoff calls these rows met or missed "on the schematic" for that reason.

| figure | tt | ss | ff |
|---|---|---|---|
| trim code from the model | 37 | 25 | 44 |
| model gain at that code | 4.0019 | 3.9940 | 4.0059 |
| ALPHA | 5.024 | 4.796 | 5.159 |
| BETA / ALPHA (1/V^2) | 0.119 | 0.187 | -0.067 |
| OCM (V) | 0.873 | 0.851 | 0.875 |
| residue_error_mv (model_agreement, <= 2) | 0.79 | 0.52 | 1.18 |
| the same before the samplers | 2.67 | 1.99 | 3.46 |
| code_differences | 0 | 0 | 0 |
| sndr_db (model_sndr, stretch, >= 50) | 51.43 | 51.69 | 51.20 |

In the clean-clone CI run on commit 1829a76 the stage_gain search on the transistors picks codes 38, 25 and 46 at tt, ss and ff, one to two codes above the model's 37, 24 and 44, which is the gain difference explained below.

### What the difference is made of

Over the 32 points the difference between the stage and the model is fitted to within 0.021 mV at every corner by two terms, one proportional to the residue and one to the DAC level:

| term | tt | ss | ff |
|---|---|---|---|
| stage gain above the model's | 0.46% | 0.31% | 0.69% |
| error proportional to 4 Vdac | -0.027% | -0.018% | -0.039% |
| its share at codes 0 and 7 (mV) | -0.29 | -0.19 | -0.41 |
| the same terms before the samplers | 0.68% and 0.182% | 0.49% and 0.137% | 0.97% and 0.226% |

- Before the samplers the DAC-level term was 1.9 to 2.4 mV at codes 0 and 7 and held the row from being met at tt and ff. It was the comparators' channel charge reaching the CDAC's sample as lat rose, which took the input about 0.2% large against the DAC (`doc/design_failures.md`, Comparators' channel charge in the CDAC's sample). The comparators now sample the input on their own capacitors and latch after phi1e, and what is left of the term is a tenth of it.
- The gain term is the amplifier working below vcmi. A hand run of the same deck at tt, before the samplers, at code 37 with the top plates saved (six conversions) split it. The amplifier in the stage gave 0.50% more output than the amp_dc transfer for the same top-plate difference. The top plates' common mode sits at 1.158 V in amplify, 8 mV below vcmi (1.166 V), after the top switch opens, and a sweep of the amp_dc deck with its input common mode moved by -9 mV raises its gain from 5.024 to 5.051 (0.54%). The rest was the charge sharing of the plates, whose in-stage attenuation sat 0.18% above the AC figure of the trim deck. This split was not repeated with the samplers.

The model is not fitted to either term, and its parameters still come from the block runs alone.

## Ladder-tap fault

`tests/faults/ladder_tap.patch` exchanges the string labels of taps t5 and t6 in `xschem/ladder.sch`, so t6 sits one segment low and t5 one segment high. Comparators 5 and 6 then trip near +112.5 mV and comparators 2 and 3 near -112.5 mV, and the model keeps its ideal thresholds. One hand run on a patched copy (`signoff sim signoff/hinres.toml model --corner tt --samples 0`) gave six code differences and a worst difference of 302 mV:

| vin (mV) | stage code | model code |
|---|---|---|
| -140.63 | 1 | 2 |
| -103.13, -84.38 | 3 | 2 |
| 84.38, 103.13 | 4 | 5 |
| 140.63 | 6 | 5 |

By ideal thresholds the points at +-121.88 mV should have moved too. They sit 9.4 mV beyond the displaced thresholds, about as far as the in-stage thresholds lie outward (8.6 mV at tt with the right ladder, subadc_threshold), and at each of them one of the two displaced comparators had not yet changed its decision, so they kept the model's code. That hand run was made before the samplers, whose thresholds now sit within 4 mV of nominal. The faults check of `signoff run` plants the patch at every corner, and with model_agreement met on the clean design it counts the fault.

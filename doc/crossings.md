# Crossed corners

The locked corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, high res and cap) and ff (1.9 V, 85 C, low res and cap). We also run each block's shortest testbench once, outside CI, where the specification's ranges cross in other ways. `make crossings` runs them from `crossings/hinres.toml`, which includes the project's configuration and adds these corners, and leaves its logs in `build/crossings`.

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.7 | 85 | high |
| ff_hot_low | ff | 1.7 | 85 | low |
| ff_cold | ff | 1.9 | -40 | low |
| ss_low_rc | ss | 1.7 | -40 | low |
| ff_high_rc | ff | 1.9 | 85 | high |

## Results

The figures below come from one `make crossings` run of this design (36 minutes, outside CI), with the residue amplifier and the bias generator extracted and every other block on its schematic, except where a row says otherwise. With the sub-ADC's samplers, the benches that the change touches were run again at every crossing: `signoff sim crossings/hinres.toml B --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --samples 0` for B = thresholds, settle and comp_offset. Their rows in the table (subadc_threshold, settling, output_common_mode, phi2_delay, aperture_skew, latch_after_sampling, the decision time and the comparator offset) come from those runs. The aperture skew is now the sub-ADC's samplers against the top plates, each switch taken as open when phi1e falls through its source voltage, and latch_after_sampling is the time from the last sampler opening to lat reaching 10% of vdd. The thresholds figures come from one later `signoff sim crossings/hinres.toml thresholds --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc` run of the current design, lat on inv_16 (a scratch copy of the configuration without the row subadc_threshold_ss_hot, so that no corner ran twice). The settle and thresholds runs had lat on inv_12, and lat is now inv_16. With the count anchored to the falling edge and run at the 7th counted edge, the wake rows come from `signoff sim crossings/hinres.toml wake --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --samples 0` and the same for wake_ramp on commit 22ba464, and the trim rows from the trim testbench on the native power-down holds. A percentage in parentheses is the margin to a limit that is within 2%.

| figure (limit) | ss_hot | ff_hot_low | ff_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (<= 4) | 0.794 | 0.655 | 0.109 | 0.365 | 0.162 |
| amplifier gain | 5.13 | 5.33 | 4.89 | 4.97 | 4.97 |
| amp_stability (>= 60 deg) | 76.7 | 80.5 | 76.3 | 76.4 | 76.5 |
| bias_cm_stability (>= 60 deg) | 71.8 | 72.9 | 68.7 | 71.4 | 71.0 |
| vcmi_buffer_stability (>= 60 deg) | 76.3 | 76.1 | 75.5 | 79.5 | 76.2 |
| bias_startup (<= 5 us) | 0 | 0 | 0 | 0 | 0 |
| trim_step (<= 0.4%), native power-down holds | 0.3969 (0.8%) | 0.3939 (1.5%) | 0.3953 (1.2%) | 0.3924 (1.9%) | 0.3989 (0.3%) |
| trim_span (>= 20%), native power-down holds | 20.201 (1.0%) | 20.102 (0.5%) | 20.144 (0.7%) | 20.031 (0.2%) | 20.299 (1.5%) |
| comparator offset, no mismatch (mV), 4.8 um dummies on all four gates | 0.05 | -0.05 | -0.05 | 0.05 | -0.05 |
| subadc_threshold (<= 10 mV), with the samplers | 2.66 | 2.71 | 3.72 | 3.73 | 2.66 |
| subadc_threshold before the samplers, lat on inv_16 | 9.61 (3.9%) | 7.64 | 8.65 | 4.65 | **11.60, missed** |
| settling (<= 0.3 mV) | 0.022 | 0.009 | 0.005 | 0.003 | 0.001 |
| output_common_mode (<= 100 mV) | 48.1 | 71.1 | 21.0 | 74.3 | 18.6 |
| phi2_delay (<= 2.0 ns) | 1.57 | 1.14 | 0.93 | 1.64 | 0.97 |
| aperture_skew (<= 0.1 ns), samplers against the top plates | 0.042 | 0.030 | 0.032 | 0.041 | 0.034 |
| latch_after_sampling (>= 0 ns) | 0.339 | 0.243 | 0.193 | 0.349 | 0.198 |
| decision after the clock edge, 1 mV (ns) | 1.68 | 1.25 | 1.03 | 1.70 | 1.10 |
| fast_input_residue (<= 187 mV) | 154.1 | 145.5 | 137.2 | 132.0 | 150.0 |
| model_agreement (<= 2 mV) | 0.85 | 1.48 | 0.76 | 0.93 | 0.66 |
| model code differences | 0 | 0 | 0 | 0 | 0 |
| model_sndr, stretch (>= 50 dB) | 50.92 | 51.26 | 51.82 | 52.15 | 50.77 |
| wake_up (<= 200 ns), worse of the wake bench's two releases | 185.0 | 185.0 | 185.0 | 185.0 | 185.0 |
| wake_up_at_edge (<= 200 ns), release 50 ps before a rising edge | 180.05 | 180.05 | 180.05 | 180.05 | 180.05 |
| wake_up_power_up (<= 200 ns), release 2 ns before a falling edge after a supply ramp | 172.0 | 172.0 | 172.0 | 172.0 | 172.0 |
| first marked residue from its final value, wake_ramp (mV) | 0.095 | 0.026 | 0.0013 | 0.0012 | 0.034 |
| first marked residue from its final value, wake, worse release (mV) | 0.051 | 0.017 | 0.0008 | 0.0001 | 0.022 |
| wake: ready after the release in the middle of a low phase (ns) | 175.7 | 175.5 | 175.4 | 175.8 | 175.4 |

The aperture skew missed at ss_hot and ss_low_rc with lat on inv_12, because the larger input dummies load lat. With lat on inv_16, hand runs of the same settle deck (`signoff sim crossings/hinres.toml settle --corner ss_low_rc` and `signoff sim signoff/hinres.toml settle --corner ss`, whose 85 C variant is the ss_hot crossing) give 0.070 ns at ss_low_rc and 0.032 ns at ss_hot, with phi2 at 1.73 and 1.67 ns. The ff crossings were run again with inv_16 (`signoff sim crossings/hinres.toml settle --corner ff_hot_low,ff_cold,ff_high_rc`, amplifier and bias extracted): aperture skew 0.023, 0.011 and 0.010 ns, phi2 at 1.21, 0.98 and 1.03 ns, settling 0.0024, 0.0050 and 0.0018 mV, and output common mode 71.1, 21.0 and 18.5 mV at ff_hot_low, ff_cold and ff_high_rc. Since the earlier crossing run (lat on inv_12, before the amplifier's settling capacitors, the new trim pad and the bias generator's wake-up parts) every threshold figure moved: ss_hot from 8.61 to 9.61 mV, ff_cold from 6.65 to 8.65, ff_high_rc from 9.61 to 11.60, and ss_low_rc down from 5.28 to 4.65.

With the sub-ADC's samplers (`doc/sub_adc_design.md`, Samplers), `signoff sim crossings/hinres.toml thresholds --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --samples 0` gives a worst threshold error of 2.66 to 3.73 mV at every crossing, against 2.71 to 3.67 mV at the locked corners, so ff_high_rc now holds with 7.3 mV to spare. Before them, ff_high_rc missed at 11.60 mV, at comparators 2 and 6. That miss was not probed at ff_high_rc itself. At tt the probes showed the comparators' kick on the shared pins and taps behind the outward thresholds (`doc/design_failures.md`), and with every comparator on samplers of its own that kick no longer reaches a shared node at any corner.

The fast_input and model testbenches, added with the samplers and the model, were run at every crossing by `signoff sim crossings/hinres.toml fast_input --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --samples 0` and the same for model. The model takes its trim code at each crossing from its own fits (44, 54, 29, 33 and 35), and its amplifier gain there is 5.13, 5.33, 4.89, 4.97 and 4.97. At ss_hot the fast_input bench fits a lag of 0.91 ns, against 0.52 to 0.65 ns elsewhere, and its pins leave the fitted sine by 0.71 mV, the most of any corner, and the largest residue is still 154.1 mV.

The trim rows stand within 2% of their limits at every corner. The window of x = Ct/C0 is +-0.99% wide, so a pad can at best centre x in it, and this is listed in `signoff/pending` (crossing_trim_margin) with the attempts in `doc/design_failures.md`.

## What failed and how it was mended

The first run of the crossings found these misses. Each is mended and, where the crossing differs from a locked corner only in supply or temperature, kept as a row of `signoff/hinres.toml` with `at`.

| miss | cause | fix | kept as |
|---|---|---|---|
| settling 0.360 mV at ss_hot, 0.241 mV at ff_high_rc | hot, high-resistance R_L makes the output pole the slowest | 0.41 pF of MIM across R_S (`doc/amp_design.md`) | settling_ss_hot |
| trim_step 0.4009% at ff_high_rc, trim_span 19.936% at ss_low_rc | fixed metal estimates against the MIM's cap corner | estimates follow the kit's field-oxide factor, one shared metal3 plate, pad 13 1/4 cells (`doc/cdac_design.md`) | trim_step_ss_hot, trim_span_ff_low_supply |
| wake_up 205 ns at ss_hot | the vcmi follower kicked the bias core and the common-mode loop | follower on its own replica with a tail mirrored from vbp, the first residue that ready marks at the 10th edge (`doc/bias_design.md`) | wake_up_ss_hot |
| subadc_threshold 10.61 mV at ss_hot | the input pins' kick at lat | 4.8 um input dummies (`doc/sub_adc_design.md`) | subadc_threshold_ss_hot |
| bias_cm_stability 61.2 deg at ff_cold, within 2% | the follower tail on nb loaded the core | the same bias change | bias_cm_stability_ff_cold |
| aperture_skew 0.168 ns at ss_low_rc | the larger input dummies load lat | lat on inv_16 | aperture_skew at ss, the nearest locked corner |
| subadc_threshold 11.60 mV at ff_high_rc | the comparators' kick on the shared input pins and taps (probed at tt) | samplers of its own for every comparator's input and taps (`doc/sub_adc_design.md`) | make crossings (ff_high_rc moves res and cap apart from the process) |

The crossings that also move res and cap apart from the process (ss_low_rc, ff_high_rc) cannot be written with `at`, so they stay with `make crossings`.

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

All figures come from one `make crossings` run of this design, with the residue amplifier and the bias generator extracted and every other block on its schematic. A cell is marked when it fails its row or stands within 2% of its limit.

| figure (limit) | ss_hot | ff_hot_low | ff_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| amp_linearity, \|beta/alpha\| (<= 4) | 0.786 | 0.664 | 0.116 | 0.336 | 0.165 |
| amplifier gain | 5.13 | 5.34 | 4.88 | 4.96 | 4.97 |
| amp_stability (>= 60 deg) | 91.0 | 93.2 | 90.2 | 89.8 | 91.2 |
| bias_cm_stability (>= 60 deg) | 66.0 | 66.5 | 61.2 (2.0%) | 62.4 | 64.8 |
| vcmi_buffer_stability (>= 60 deg) | 71.3 | 71.6 | 69.2 | 78.4 | 70.3 |
| bias_startup (<= 5 us) | 0 | 0 | 0 | 0 | 0 |
| trim_step, 11-cell pad (<= 0.4%) | 0.3985 (0.4%) | 0.3914 | 0.3926 | timed out | **0.4005** |
| trim_span, 11-cell pad (>= 20%) | 20.265 | 20.005 (0.03%) | 20.035 | timed out | 20.366 |
| comparator offset, no mismatch (mV) | 0.05 | -0.05 | -0.05 | 0.05 | -0.05 |
| settling (<= 0.3 mV) | **0.360** | 0.056 | 0.018 | 0.013 | 0.241 |
| output_common_mode (<= 100 mV) | 47.9 | 70.7 | 19.5 | 73.5 | 18.2 |
| phi2_delay (<= 2.0 ns) | 1.65 | 1.19 | 0.97 | 1.71 | 1.02 |
| aperture_skew (<= 0.1 ns) | 0.028 | 0.022 | 0.014 | 0.068 | 0.010 |
| wake_up (<= 200 ns) | **205** | 165.5 | 165.4 | 165.7 | 185 |

Bold figures miss their row, and a percentage in parentheses is the margin to a limit within 2%. The trim runs used the 11-cell pad of the run before the last re-centring. The ss_low_rc trim run did not finish within its 10 minute time-out while the machine was loaded, so it gave no figure. The thresholds testbench was not run at the crossings.

## What failed

- Settling at ss_hot is 0.360 mV against 0.3 mV, and 0.241 mV at ff_high_rc. Both crossings have hot, high-resistance loads, so the output pole R_L C_L is the slowest of all. It is not mended yet and stays in `signoff/pending` (crossing_settling_ss_hot).
- trim_step is 0.4005% at ff_high_rc. The window of x = Ct/C0 is about 2% wide, and the capacitance that does not follow the MIM corner moves x by more than that between ff_high_rc and ss_low_rc (`doc/cdac_design.md`). The pad now sits at 10 and two thirds cells, which raises x by about 0.13% and makes the ff_high_rc step worse. It stays in `signoff/pending` (crossing_trim).
- wake_up is 205 ns at ss_hot, the same miss as at ss, and 185 ns at ff_high_rc, where the residue settles one edge after ready. It stays in `signoff/pending` with the ss row.
- The common-mode loop margin at ff_cold, 61.2 deg, is within 2% of its 60 deg row.
- Every other figure holds with margin. None of these crossings is a row of the project's configuration yet, because res and cap move only with a corner, so `at` cannot express them.

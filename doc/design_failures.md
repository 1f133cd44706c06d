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

# Bias generator, drawn

The bias generator (`bias_gen`) holds the residue amplifier on a replica of one finger of its input branch and drives the top-plate reset voltage vcmi. Its circuit and the reason for each size are given in "Residue amplifier and bias generator", section Bias generator. This note covers the hand-drawn schematic, the Magic layout, the start-up guard of the startup testbench and the figures of the extracted block.

## Schematic

`xschem/bias_gen.sch` is drawn by hand in eight groups: enable, constant-gm core, start-up, input branch replica, common-mode loop, vcmi buffer, tail mirror and follower replica. The signal path is wired. Labels are used for supplies, ports and the bias nets that cross groups (en, enb, np, nb, vbp, g, gf, nt, outr). Each mirror and pair is drawn symmetrically, and the short text beside a device gives its reason.

The 32 R_L units of the replica are one vector instance, `RL[1:32]`, whose chain nodes are rl[1] to rl[31]. The netlist was compared with the generated sheet device by device. The 77 devices have the same names, nets and parameters, apart from the R_L instances (XRL[1] to XRL[32] for XR3 to XR34) and their chain node names. The tail mirror and the follower replica (M38 to M44 and R37, 85 devices in all) were added to the drawn sheet later.

RT1 and RT2 are res_high_po 5.73/0.51 um, not 5.73/0.5 um. Magic's generator draws the body of a 0.5 um resistor 0.34 um long, which breaks Magic's 0.35 um rule (P+ poly.1a), and 0.51 um is the shortest length that passes. The test points stay at about 100 ohm.

## Wake-up

In power-down every node of the bias generator sits at a rail and vcmi waits at vrefp. When en rises, the start-up kicks the core, the common-mode loop pulls vbp down from vdd until the replica conducts, and the follower brings vcmi and both top plates to the replica's input level (about 1.17 V at ss). The residue is settled once vcmi is, and the plates then close the last error by about half at every track phase. Four parts of the bias serve this sequence.

| part | devices | normal operation | at wake-up |
|---|---|---|---|
| core mirror | M3, M4 4/1 | sets the 4 uA unit current | a quarter of the former gate area on np, so the core settles sooner after the start-up kick |
| start-up | M7 0.42/1, M8 16/0.5 | M8 holds su near vss | the core starts about 15 ns sooner at ss |
| tail mirror | M38 6/1 on vbp, M39 three 2/1 units, M40 | follower tail of 48 units at 16 times the current of one replica finger | the follower stays off until vbp leaves vdd, so vcmi waits near vrefp instead of falling to about 0.6 V |
| follower replica | M41, R37, M42, M43 (copies of M19, R2, M20, M21), M44 | gf equals g, and gf drives the follower pair | the plate recharge kicked through the pair's gates stays out of the common-mode loop |

The follower tail no longer mirrors nb. On nb its 48 gates added about 1 pF to the core, and the tail's gate-drain overlap kicked nb by about 30 mV whenever vcmi slewed. The core then took about 45 ns to recover, and because the balance point of the lvt pairs depends on their tail current, vbp and vcmi followed it. With the pair's gates on g, each plate recharge also moved the loop's own replica node. The follower tail now draws 296 uA at ss, -40 C, against 137 uA before (operating point of the extracted bias with the amplifier), because the residue follows vcmi's error at the end of each track phase and the stronger follower reduces that error faster. M33 and M34 went from 40/0.5 to 80/0.5 um with it, so that M34 stays saturated, and vcmi sits 20 mV below g at ss, -40 C.

M8 was made four times wider together with the shorter M7, so that M8 still pulls su down with about ten times the strength of M7 once the core conducts. M7 at 1 um with the old M8 left su at 0.7 V at ss, -40 C, and M9 then kept kicking np.

In power-down M38 and M41 are off because vbp is at vdd, M40 holds nt at vss and M44 holds gf at vss, so the new parts draw only leakage.

vcmi reaches its level about 85 ns after pd falls at ss, 85 C. The stage tracks until 130 to 150 ns after the release, so the top plates follow vcmi without a break while it comes up, and the first residue that ready marks is sampled 170 to 190 ns after the release (`doc/sequencer_design.md`).

## Start-up guard

`benches/startup_settle.py` prints settle_us only when the final current (the mean over the last 0.5 us) is at least the floor that the deck writes in the third column of `startup.txt`. The deck sets `ifloor = 1m`. A started bias with its amplifier draws 1.6 to 2.7 mA at every corner and crossing we ran, and a core whose start-up is disabled draws under 5 uA, so the floor is 1.6 times below the lowest live current and about 300 times above the highest dead one. A core that starts while the amplifier stays off draws the bias current alone, 0.6 mA at ff, 85 C (operating point of the extracted bias), which the floor also refuses.

| corner | live final current (mA), schematic | live final current (mA), extracted | dead core (uA) |
|---|---|---|---|
| tt | 1.943 | 1.929 | 0.54 |
| ss | 1.641 | 1.613 | 0.014 |
| ff | 2.396 | 2.394 | 2.7 |
| ff, -40 C | 2.423 | 2.417 | 0.15 |
| ss, 85 C | 1.598 | | |

The live figures come from `signoff sim signoff/hinres.toml startup --corner C` (with `--at temp=-40` or `--at temp=85` for the crossings), run on the schematic before the layout key was added and on the extracted bias after it, both before the wake-up parts were added. With them, `signoff sim signoff/bias_gen.toml startup` on the extracted bias gives 2.148, 1.806 and 2.658 mA at tt, ss and ff, and settle_us stays 0 us, as in `signoff run signoff/bias_gen.toml`, which passes drc, lvs, pex and bias_startup. The crossings were not rerun. The dead core is a hand run of the same deck and sign-off's start-up file, with the gate of M9 tied to vss in a scratch copy of the netlist. The dead-core peak is 3.6 uA at ff.

The tests keep the dead (0.24 uA) and half-started (0.867 mA) cases, which must give no value. They add a live case at 2.42 mA, the fast and cold figure, which must settle as the 1.734 mA case does, and a file with a zero floor, which must fail.

## Layout

`layout/bias_gen.tcl` places the kit's devices with Magic's own sky130 generators and wires them. All sizes sit in the tables at the top of the script, so a change of W, L, fingers or MIM units is an edit of one line:

- `mos` gives each transistor its type, total W, L, fingers and nets.
- `res` gives each res_high_po its width class, W, L, units in series and end nets.
- `mim` gives each capacitor its columns and rows of 3 x 3 um units and its plates. C1 is 2 x 13 and C2 is 5 x 5, so a new unit count must be written as columns times rows.
- `rows` gives the order of the devices in each row and the edge they line up on, and `turned` lists the devices drawn upside down.

Every device keeps its generated guard ring and has no bottom gate contact. Each terminal gets a metal1 stub, gates upward and drains, sources and ring taps downward, which ends with a via stack on a metal3 track in the channel above or below its row. A turned device has its gate below and its drain and source above. A net that appears on more than one track, a port and each capacitor plate also gets a vertical metal4 spine placed near the middle of its stubs. The MIM arrays are placed to the right, their plates are joined by metal4 bars above and below each array, and each bar reaches its spine on metal5. Every port is labelled on its metal4 spine in the top cell.

Matching is kept as follows:

- The mirrors M3/M4, M5/M6, M23/M24 and M33/M34 are side by side in the same orientation.
- The common-mode pairs are placed M25, M26, M28, M27, all four turned, with the tails M29 to M32 side by side in one row and R35 beside R36.
- The replica uses the amplifier's finger geometry: M19 is one 6/1 finger, M20 2/0.3, M21 2.7/0.4, M22 2/0.3, and the load is 32 units of res_high_po 1.41/5 in one guard ring, joined alternately at their heads.

The rows are ordered for the common-mode loop, whose margin depends most on the capacitance of outr and g. In hand runs at ss that dropped the extracted capacitance of one net at a time, removing it from outr gave +3.6 deg and from g +2.4 deg, while the capacitance on vbp, vbpo and the degeneration nodes helps. For this reason the follower pair and R2 share the row under the replica devices, that row hangs from its top edge, and the common-mode pairs are turned so that outr meets M22 and the replica load in one channel. The parts added for wake-up sit at the ends of the rows: M38 and M41 after M4, M44, M42 and M43 after M18, M39 and M40 on either side of M37, and R37 after R36.

The layout measures 124 x 205 um (bias_gen.area_um2 = 25500) with 777 fF of extracted wiring capacitance. `doc/bias_gen_layout.png` is made by `$PYTHON_EXE layout/picture.py build/layout/bias_gen.gds doc/bias_gen_layout.png`.

## Sign-off

`signoff/bias_gen.toml` (kind analog) includes the locked `signoff/bias_gen.limits.toml`, lists bias_gen and residue_amp with their layouts, and holds the startup testbench. `signoff run signoff/bias_gen.toml` passes drc, lvs and pex, and settle_us is 0 us at tt, ss and ff on the extracted bias. In `signoff/hinres.toml` bias_gen has its `layout` key, so every whole-stage row simulates the extracted bias. The extraction keeps net names but not device names, so RT1 and RT2 become unnamed res_high_po_5p73 devices between vbp and vbpo and between vfb and vcmi. `benches/amp_loop.sp` therefore no longer opens them. Each lies across its probe source, so it draws only that source's current under voltage injection and carries none under current injection. On the schematic at tt, the bench gives 66.261 deg for the common-mode loop with and without the `alter` lines.

## Results

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| settle_us, schematic | 0 | 0 | 0 | startup |
| settle_us, extracted | 0 | 0 | 0 | startup in `signoff run signoff/bias_gen.toml` |
| common-mode loop phase margin (deg), schematic | 66.3 | 62.2 | 67.8 | amp_loop, `--schematic` |
| common-mode loop phase margin (deg), extracted | 70.2 | 68.7 | 71.4 | amp_loop |
| common-mode loop unity gain (MHz), extracted | 24.0 | 19.9 | 27.5 | amp_loop |
| vcmi follower phase margin (deg), schematic | 66.8 | 72.5 | 66.1 | amp_loop, `--schematic` |
| vcmi follower phase margin (deg), extracted | 75.9 | 78.2 | 75.6 | amp_loop |
| local loop phase margin (deg), extracted bias | 90.7 | 88.7 | 92.4 | amp_loop |
| output common mode (V), schematic / extracted bias | 0.873 / 0.880 | | | amp_dc |
| \|beta/alpha\| (1/V^2), schematic / extracted bias | 0.124 / 0.138 | | | amp_dc |

The amp_loop and amp_dc figures come from `signoff sim signoff/hinres.toml BENCH --corner C`, with `--schematic` for the schematic rows. Wire resistance is not extracted, so the small DC shifts come from the extracted devices, whose fingers are separate devices. The extracted amp_loop rows are from the bias with the wake-up parts. The schematic rows and the amp_dc row are from before them and were not rerun. At the crossings (`signoff sim crossings/hinres.toml amp_loop`) the common-mode loop has 68.7 deg at ff_cold and 71.8 deg at ss_hot, and the follower 75.5 and 76.3 deg.

The wake-up figures below were taken when the wake-up parts were added, with run at the 2nd and ready at the 10th rising edge, from `signoff sim signoff/hinres.toml wake --corner C` and, for the crossings, `signoff sim crossings/hinres.toml wake --corner C`, with the bias and the amplifier extracted and every other block on its schematic. settled_ns is the amplify edge from which the residue stays within 0.3 mV of its final value. The present sequencer's figures are in `doc/sequencer_design.md`.

| corner | wake_ns | ready_ns | settled_ns | residue error at the 9th edge (mV) |
|---|---|---|---|---|
| tt | 185.53 | 185.53 | 125 | 0.018 |
| ss | 185.74 | 185.74 | 165 | 0.202 |
| ff | 185.44 | 185.44 | 105 | 0.001 |
| ss_hot | 185.72 | 185.72 | 185 | 0.401 |
| ff_high_rc | 185.44 | 185.44 | 145 | 0.058 |
| ff_cold | 185.43 | 185.43 | 85 | 0.000 |
| ss_low_rc | 185.74 | 185.74 | 125 | 0.006 |
| ff_hot_low | 185.49 | 185.49 | 125 | 0.013 |

sleep_current at ff is 0.0123 uA (`signoff sim signoff/hinres.toml sleep --corner ff`). Active power at tt is 4.199 mW (`signoff sim signoff/hinres.toml power --corner tt`), 0.37 mW more than before, most of it in the stronger follower. With ready at the 10th edge, `signoff sim signoff/hinres.toml function --corner tt` gives residue_error_mv 1.443 (1.27 before) with no code errors. The settle bench (`signoff sim signoff/hinres.toml settle --corner tt,ss,ff`) gives error_mv 0.068, 0.120 and 0.019 and ocm_error_mv 29.5, 50.2 and 28.3 at tt, ss and ff.

## Design failures

- The first layout took every net to a bank of metal4 spines at the right edge, so tracks ran up to 100 um. On the extracted bias the common-mode loop had 41.9 deg at tt against 66.3 deg on the schematic. Spines now sit near the middle of their stubs and the rows were reordered as described above, which gives 63.1 deg at tt and 60.5 deg at ss.
- RT1 and RT2 at 0.5 um failed Magic's xhrpoly width rule inside the kit's own generated cell. They are 0.51 um long in the schematic and the layout.
- After a Magic run stopped on a Tcl error, the GDS of the previous run stayed in `build/layout` and make took it as new, and a saved `bias_gen.mag` was loaded again by the next run with its subcells missing. The layout recipe now deletes both before Magic starts, and the script writes only the GDS.
- Hand runs without sign-off's start-up file (`ngbehavior=hsa`) gave about 4 deg less common-mode margin at ss for the same netlist. We repeated every hand run with that file.

## Open items

- The row bias_startup stays met on the schematic until residue_amp is drawn.
- vcmi sits about 4 mV lower at ss, -40 C than before the wake-up parts (1.168 V against 1.172 V at the operating point of the extracted bias with its amplifier), which moves the plates' common mode. amp_dc, stage_gain, trim and the function bench at ss and ff were not rerun.
- `make draw` still writes `xschem/bias_gen.sch` from the old generator and would overwrite the drawn schematic.
- amp_loop still opens RG1 and RG2 of the amplifier by name. When residue_amp is drawn, those alter lines must go the same way as RT1 and RT2.

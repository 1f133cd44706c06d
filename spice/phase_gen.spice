.subckt phase_gen vdd vss clk run phi1e phi1 phi2_b lat

* CLOCK GATE
* With run low, gated_b is held high and nothing behind this gate toggles.
xgate clk run vss vss vdd vdd gated_b sky130_fd_sc_hd__nand2_1
xhold gated_b run vss vss vdd vdd hold_b sky130_fd_sc_hd__nand2_1

* NON-OVERLAP LOOP
* With run low, track_early is held high, so the stage waits in track with lat low. A latched
* comparator would leak about 0.2 uA at ff and 85 C through its off 0.15 um pfets.
xtrack gated_b run amplify_late vss vss vdd vdd track_early sky130_fd_sc_hd__a21oi_4
xdelay1 track_early vss vss vdd vdd track sky130_fd_sc_hd__clkdlybuf4s25_1
xdelay2 track vss vss vdd vdd track_mid sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 track_mid vss vss vdd vdd track_late sky130_fd_sc_hd__clkdlybuf4s15_1
xamplify hold_b track_late vss vss vdd vdd amplify sky130_fd_sc_hd__nor2_1
xdelay4 amplify vss vss vdd vdd amplify_late sky130_fd_sc_hd__clkdlybuf4s25_1

* OUTPUT BUFFERS
* phi1 opens the bottom plates only after the comparators have decided, so the kick of the input
* switches on the input pins comes after the decision.
xphi1e track_early vss vss vdd vdd phi1e sky130_fd_sc_hd__buf_4
xphi1 track_mid vss vss vdd vdd phi1 sky130_fd_sc_hd__buf_8
xphi2_b amplify vss vss vdd vdd phi2_b sky130_fd_sc_hd__inv_4

* COMPARATOR LATCH
* lat follows phi1e through three inverters, so the comparators latch only after phi1e has opened
* the top plates and the sub-ADC's own samplers. The channel charge that the comparators draw at
* lat then lands on their sampling capacitors and never reaches the pins or the CDAC. Two inv_16
* drive the comparators' tails, reset devices and dummies, about 1 pF.
xlat1 phi1e vss vss vdd vdd lat_b sky130_fd_sc_hd__inv_2
xlat2 lat_b vss vss vdd vdd lat_drive sky130_fd_sc_hd__inv_8
xlata lat_drive vss vss vdd vdd lat sky130_fd_sc_hd__inv_16
xlatb lat_drive vss vss vdd vdd lat sky130_fd_sc_hd__inv_16

.ends phase_gen

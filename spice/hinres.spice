.include spice/cdac.spice
.include spice/sub_adc.spice

* Nominal trim code at tt, 0.21% under gain 4 there; the stage_gain search picks 38, 0.13% over
.param trim_nominal = 39

* RESIDUE PATH
* voutp is the stage-2 drain on the topn side, so voutp - voutn = +G (Vin - Vdac)
.subckt residue_path vdd vss vinp vinn vrefp vrefn phi1e phi1 phi2_b pd
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vcmi voutp voutn
xcdac vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 cdac
xtrimp vdd vss topp trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_array
xtrimn vdd vss topn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_array
xtop vdd vss topp topn vcmi vrefp phi1e pd top_switch
xamp vdd vss topn topp voutp voutn vbp pd residue_amp
.ends residue_path

* STAGE
.subckt hinres vdd vss vinp vinn vrefp vrefn clk pd trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ voutp voutn d0 d1 d2 d3 d4 d5 d6 ready
xseq vdd vss clk pd bias_en run ready_core sequencer
xbias vdd vss bias_en vrefp vrefn vbp vcmi bias_gen
xphase vdd vss clk run phi1e phi1 phi2_b lat phase_gen
xsub vdd vss vinp vinn vrefp vrefn bias_en phi1e lat c1 c2 c3 c4 c5 c6 c7
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 sub_adc
xpath vdd vss vinp vinn vrefp vrefn phi1e phi1 phi2_b pd_core
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vcmi voutp voutn residue_path

* Power-down for the amplifier and top plates, from the same inverter as bias_en
xpdcore bias_en vss vss vdd vdd pd_core sky130_fd_sc_hd__inv_2

* Output drivers
xready ready_core vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xd0 c1 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xd1 c2 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xd2 c3 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xd3 c4 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xd4 c5 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xd5 c6 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xd6 c7 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
.ends hinres

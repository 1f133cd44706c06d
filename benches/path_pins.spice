* The residue path with its bias, phase generator and live sub-ADC. The deck that includes this
* file supplies the stimulus nodes inp_s, inn_s and clk_s, the sub-ADC inputs subp and subn, and
* the parameter trim_code. A deck ties subp and subn to vinp and vinn as in the stage, or feeds
* them apart from the sampled input, as a comparator error inside the redundancy would.

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvrefp vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10

* INPUT AND CLOCK
rinp inp_s vinp 25
rinn inn_s vinn 25
rclk clk_s clk 50

* STATIC CONTROLS
vrun run_s 0 {vdd}
rrun run_s run 50
ven en_s 0 {vdd}
ren en_s en 50
vpd pd_s 0 0
rpd pd_s pd 50
vtrim0 trim0_s 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vtrim1 trim1_s 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_s 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3_s 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4_s 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim5 trim5_s 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim6 trim6_s 0 {vdd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}
rtrim0 trim0_s trim0 50
rtrim1 trim1_s trim1 50
rtrim2 trim2_s trim2 50
rtrim3 trim3_s trim3 50
rtrim4 trim4_s trim4 50
rtrim5 trim5_s trim5 50
rtrim6 trim6_s trim6 50

* BLOCKS AND LOADS
xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
xphase vdd vss clk run phi1e phi1 phi2_b lat phase_gen
xsub vdd vss subp subn vrefp vrefn en phi1e lat d1 d2 d3 d4 d5 d6 d7
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 sub_adc
xpath vdd vss vinp vinn vrefp vrefn phi1e phi1 phi2_b pd
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vcmi voutp voutn residue_path
cloadp voutp vss 0.5p
cloadn voutn vss 0.5p

* CODE OUTPUT DRIVERS, AS IN THE STAGE
xd1 d1 vss vss vdd vdd dout1 sky130_fd_sc_hd__buf_2
xd2 d2 vss vss vdd vdd dout2 sky130_fd_sc_hd__buf_2
xd3 d3 vss vss vdd vdd dout3 sky130_fd_sc_hd__buf_2
xd4 d4 vss vss vdd vdd dout4 sky130_fd_sc_hd__buf_2
xd5 d5 vss vss vdd vdd dout5 sky130_fd_sc_hd__buf_2
xd6 d6 vss vss vdd vdd dout6 sky130_fd_sc_hd__buf_2
xd7 d7 vss vss vdd vdd dout7 sky130_fd_sc_hd__buf_2

* The residue path with its bias and phase generator, the sub-ADC code held by the bench.
* The deck that includes this file supplies the stimulus nodes inp_s, inn_s and clk_s and the
* parameters trim_code and dac_code (the count of comparator outputs held high).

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
vcode1 code1_s 0 {vdd * (dac_code >= 1)}
vcode2 code2_s 0 {vdd * (dac_code >= 2)}
vcode3 code3_s 0 {vdd * (dac_code >= 3)}
vcode4 code4_s 0 {vdd * (dac_code >= 4)}
vcode5 code5_s 0 {vdd * (dac_code >= 5)}
vcode6 code6_s 0 {vdd * (dac_code >= 6)}
vcode7 code7_s 0 {vdd * (dac_code >= 7)}
rcode1 code1_s code1 50
rcode2 code2_s code2 50
rcode3 code3_s code3 50
rcode4 code4_s code4 50
rcode5 code5_s code5 50
rcode6 code6_s code6 50
rcode7 code7_s code7 50

* BLOCKS AND LOADS
xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
xphase vdd vss clk run phi1e phi1 phi2_b lat phase_gen
xpath vdd vss vinp vinn vrefp vrefn phi1e phi1 phi2_b pd
+ code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vcmi voutp voutn residue_path
cloadp voutp vss 0.5p
cloadn voutn vss 0.5p

* Pin drive and loads of the whole stage, as a user would wire it. The deck that includes this file
* supplies the stimulus nodes inp_s, inn_s, clk_s and pd_s and the parameters trim_code and
* supply_ramp. With supply_ramp above zero, vdd, the references and the trim bits rise together from
* 0 V over that time, as after power-up.

.param pin_start = {supply_ramp > 0 ? 0 : 1}
.param pin_ramp = {max(supply_ramp, 1p)}

* SUPPLY AND REFERENCES
vvdd vdd 0 pwl(0 {pin_start * vdd} {pin_ramp} {vdd})
vvss vss 0 0
vvrefp vrefp_s 0 pwl(0 {pin_start * vrefp} {pin_ramp} {vrefp})
rrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 pwl(0 {pin_start * vrefn} {pin_ramp} {vrefn})
rrefn vrefn_s vrefn 10

* INPUT, CLOCK AND POWER-DOWN
rinp inp_s vinp 25
rinn inn_s vinn 25
rclk clk_s clk 50
rpd pd_s pd 50

* STATIC TRIM BITS
.func trim_bit(weight) {floor(trim_code / weight) - 2 * floor(trim_code / (2 * weight))}
vtrim0 trim0_s 0 pwl(0 {pin_start * vdd * trim_bit(1)} {pin_ramp} {vdd * trim_bit(1)})
vtrim1 trim1_s 0 pwl(0 {pin_start * vdd * trim_bit(2)} {pin_ramp} {vdd * trim_bit(2)})
vtrim2 trim2_s 0 pwl(0 {pin_start * vdd * trim_bit(4)} {pin_ramp} {vdd * trim_bit(4)})
vtrim3 trim3_s 0 pwl(0 {pin_start * vdd * trim_bit(8)} {pin_ramp} {vdd * trim_bit(8)})
vtrim4 trim4_s 0 pwl(0 {pin_start * vdd * trim_bit(16)} {pin_ramp} {vdd * trim_bit(16)})
vtrim5 trim5_s 0 pwl(0 {pin_start * vdd * trim_bit(32)} {pin_ramp} {vdd * trim_bit(32)})
vtrim6 trim6_s 0 pwl(0 {pin_start * vdd * trim_bit(64)} {pin_ramp} {vdd * trim_bit(64)})
rtrim0 trim0_s trim0 50
rtrim1 trim1_s trim1 50
rtrim2 trim2_s trim2 50
rtrim3 trim3_s trim3 50
rtrim4 trim4_s trim4 50
rtrim5 trim5_s trim5 50
rtrim6 trim6_s trim6 50

* STAGE AND LOADS
xdut vdd vss vinp vinn vrefp vrefn clk pd trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ voutp voutn d0 d1 d2 d3 d4 d5 d6 ready hinres
cloadp voutp vss 0.5p
cloadn voutn vss 0.5p
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f
cd4 d4 vss 20f
cd5 d5 vss 20f
cd6 d6 vss 20f
cready ready vss 20f

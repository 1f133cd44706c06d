startup: bias generator start-up on a 10 us supply ramp

.param ifloor = 1m  $ started bias and amplifier draw 1.6 to 2.4 mA, a dead core under 5 uA

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Vsense vdd vdd_bias 0
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Ven en_src 0 pwl(0 0 10u {vdd})
Ren en_src en 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* BLOCKS
Xbias vdd_bias vss en vrefp vrefn vbp vcmi bias_gen
Xamp vdd_bias vss inp inn outp outn vbp pd residue_amp
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rinp vcmi inp 25
Rinn vcmi inn 25

.csparam ifloor = {ifloor}

.control
set num_threads=1
save v(vdd) i(vsense)
tran 5n 20u
let ibias = i(vsense)
let floor = 0 * time + ifloor
wrdata startup.txt v(vdd) ibias floor
.endc
.end

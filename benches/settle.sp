hinres settling: 300 mV residue steps on live decisions, amplify stretched to 40 ns

.include spice/hinres.spice
.param trim_code = trim_nominal

* INPUT
* Comparator 4 decides with 1 mV of overdrive, opposite to its previous decision. The sub-ADC input
* sits 38.5 mV from the sampled input, just past the redundancy, so the residue is a full 300 mV:
* conversion 1 has code 4 (Vdac +37.5 mV) on -37.5 mV, conversion 2 code 3 (Vdac -37.5 mV) on +37.5 mV.
vcm cm 0 {vcm}
vdiffp inp_s cm pwl(0 -0.0005 20.5n -0.0005 21n -0.01875 70.5n -0.01875 71n 0.01875)
vdiffn inn_s cm pwl(0 0.0005 20.5n 0.0005 21n 0.01875 70.5n 0.01875 71n -0.01875)
vsubp subp_s cm pwl(0 -0.0005 20.5n -0.0005 21n 0.0005 70.5n 0.0005 71n -0.0005)
vsubn subn_s cm pwl(0 0.0005 20.5n 0.0005 21n -0.0005 70.5n -0.0005 71n 0.0005)
rsubp subp_s subp 25
rsubn subn_s subn 25

* CLOCK
* A normal conversion sets the previous decision, then two conversions with 40 ns of amplify
vclk clk_s 0 pwl(0 {vdd} 9.9n {vdd} 10.1n 0 19.9n 0 20.1n {vdd} 29.9n {vdd} 30.1n 0 69.9n 0 70.1n {vdd}
+ 79.9n {vdd} 80.1n 0 119.9n 0 120.1n {vdd})

.include benches/path_pins.spice

.save v(clk) v(phi1e) v(phi1) v(lat) v(phi2_b) v(u4) v(n4) v(voutp) v(voutn) v(vrefp) v(vrefn)
+ v(vcmi) v(subp) v(subn) v(xsub.t1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 122n 0 20p
let up = v(u4)
let down = v(n4)
let tap1 = v(xsub.t1)
wrdata settle.txt v(clk) v(phi1e) v(phi1) v(lat) v(phi2_b) up down v(voutp) v(voutn) v(vrefp) v(vrefn) v(vcmi) v(subp) v(subn) tap1
.endc
.end

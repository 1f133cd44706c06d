hinres active power: full-scale input, 10 conversions after ready
.include spice/hinres.spice

* INPUT
* 290 mV peak differential, near full scale
vcm cm 0 {vcm}
vdiffp inp_s cm sin(0 0.145 9.3e6)
vdiffn inn_s cm sin(0 -0.145 9.3e6)

* CLOCK AND POWER-DOWN
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
vpd pd_s 0 pwl(0 {vdd} 35n {vdd} 35.2n 0)

.param trim_code = trim_nominal
.param supply_ramp = 0
.include benches/stage_pins.spice

.save v(clk) v(vdd) v(vrefp) v(vrefn) i(vvdd) i(vvrefp) i(vvrefn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 401n 0 50p
let iin_vdd = -i(vvdd)
let iin_vrefp = -i(vvrefp)
let iin_vrefn = -i(vvrefn)
wrdata power.txt v(clk) v(vdd) v(vrefp) v(vrefn) iin_vdd iin_vrefp iin_vrefn
.endc
.end

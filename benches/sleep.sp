hinres power-down current: pd high, clock running
.include spice/hinres.spice

* INPUT
vcm cm 0 {vcm}
vdiffp inp_s cm 0.1
vdiffn inn_s cm -0.1

* CLOCK AND POWER-DOWN
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
vpd pd_s 0 {vdd}

.param trim_code = trim_nominal
.param supply_ramp = 0
.include benches/stage_pins.spice

.save v(clk) v(vdd) v(vrefp) v(vrefn) i(vvdd) i(vvrefp) i(vvrefn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 101n 0 50p
let iin_vdd = -i(vvdd)
let iin_vrefp = -i(vvrefp)
let iin_vrefn = -i(vvrefn)
wrdata sleep.txt v(clk) v(vdd) v(vrefp) v(vrefn) iin_vdd iin_vrefp iin_vrefn
.endc
.end

hinres settling: a 300 mV residue step, amplify stretched to 40 ns
.include spice/hinres.spice

* INPUT
* Code 4 puts Vdac at +37.5 mV, so Vin = 112.5 mV leaves a 300 mV residue
.param dac_code = 4
.param trim_code = trim_nominal
vcm cm 0 {vcm}
vdiffp inp_s cm 0.05625
vdiffn inn_s cm -0.05625

* CLOCK
* One 10 ns track phase from the operating point, then a 40 ns amplify phase
vclk clk_s 0 pwl(0 {vdd} 9.9n {vdd} 10.1n 0 49.9n 0 50.1n {vdd})

.include benches/path_pins.spice

.save v(clk) v(phi2_b) v(voutp) v(voutn) v(vrefp) v(vrefn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 52n 0 20p
wrdata settle.txt v(clk) v(phi2_b) v(voutp) v(voutn) v(vrefp) v(vrefn)
.endc
.end

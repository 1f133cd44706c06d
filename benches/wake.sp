hinres wake-up: pd released from a long power-down, and again just before a rising edge of clk
.include spice/hinres.spice

* INPUT
* 62.5 mV is code 4 and a +100 mV residue
vcm cm 0 {vcm}
vdiffp inp_s cm 0.03125
vdiffn inn_s cm -0.03125

* CLOCK AND POWER-DOWN
* The operating point is taken with pd high. pd is released at 35 ns, while clk is low, raised at
* 255 ns in the middle of an amplify phase, and released again 50 ps before the rising edge of clk
* at 300.1 ns, inside the window in which a release is not counted at that edge.
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
vpd pd_s 0 pwl(0 {vdd} 35n {vdd} 35.2n 0 255n 0 255.2n {vdd} 299.95n {vdd} 300.15n 0)

.param trim_code = trim_nominal
.param supply_ramp = 0
.include benches/stage_pins.spice

.save v(clk) v(pd) v(ready) v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 561n 0 50p
wrdata wake.txt v(clk) v(pd) v(ready) v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end

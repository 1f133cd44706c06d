hinres wake-up after power-up, released just before a falling edge of clk
.include spice/hinres.spice

* INPUT
* 146.5 mV is code 5 and a +136 mV residue, 3.5 mV inside the threshold at 150 mV, which the
* stage holds to 3.7 mV. The first residues after a release are off in proportion to the residue.
vcm cm 0 pwl(0 0 20n {vcm})
vdiffp inp_s cm pwl(0 0 20n 0.07325)
vdiffn inn_s cm pwl(0 0 20n -0.07325)

* CLOCK AND POWER-DOWN
* vdd and every pin rise from 0 V in 20 ns with pd high. pd is released 2 ns before the falling edge
* of clk at 30.1 ns, the phase after which the first marked residue is sampled soonest.
vclock clock 0 pulse(0 1 0 200p 200p 9.8n 20n)
vpower power 0 pwl(0 1 28n 1 28.2n 0)
bclk clk_s 0 v = v(clock) * v(vdd)
bpd pd_s 0 v = v(power) * v(vdd)

.param trim_code = trim_nominal
.param supply_ramp = 20n
.include benches/stage_pins.spice

.save v(clk) v(pd) v(ready) v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 341n 0 50p
wrdata wake_ramp.txt v(clk) v(pd) v(ready) v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end

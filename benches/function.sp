hinres function: 16 conversions, each code twice, 25 mV either side of the code centre
.include spice/hinres.spice

* INPUT
* Each value is held from the start of its track phase, 0.5 ns after the rising edge. The first
* conversion after ready is sampled at 230 ns, so value n is applied at 220.5 ns + n x 20 ns.
vcm cm 0 {vcm}
vdiffp inp_s cm pwl(0 -0.14375 240.5n -0.14375 241n 0.14375 260.5n 0.14375 261n -0.08125 280.5n -0.08125
+ 281n 0.08125 300.5n 0.08125 301n -0.06875 320.5n -0.06875 321n 0.06875 340.5n 0.06875 341n -0.00625
+ 360.5n -0.00625 361n 0.00625 380.5n 0.00625 381n -0.11875 400.5n -0.11875 401n 0.11875 420.5n 0.11875
+ 421n -0.10625 440.5n -0.10625 441n 0.10625 460.5n 0.10625 461n -0.04375 480.5n -0.04375 481n 0.04375
+ 500.5n 0.04375 501n -0.03125 520.5n -0.03125 521n 0.03125)
vdiffn inn_s cm pwl(0 0.14375 240.5n 0.14375 241n -0.14375 260.5n -0.14375 261n 0.08125 280.5n 0.08125
+ 281n -0.08125 300.5n -0.08125 301n 0.06875 320.5n 0.06875 321n -0.06875 340.5n -0.06875 341n 0.00625
+ 360.5n 0.00625 361n -0.00625 380.5n -0.00625 381n 0.11875 400.5n 0.11875 401n -0.11875 420.5n -0.11875
+ 421n 0.10625 440.5n 0.10625 441n -0.10625 460.5n -0.10625 461n 0.04375 480.5n 0.04375 481n -0.04375
+ 500.5n -0.04375 501n 0.03125 520.5n 0.03125 521n -0.03125)

* CLOCK AND POWER-DOWN
* pd is released at 35 ns, while clk is low, so ready rises at the falling edge after the 8th counted
* rising edge (210 ns)
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
vpd pd_s 0 pwl(0 {vdd} 35n {vdd} 35.2n 0)

.param trim_code = trim_nominal
.param supply_ramp = 0
.include benches/stage_pins.spice

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(ready) v(voutp) v(voutn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 545n 0 50p
wrdata function.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(ready) v(voutp) v(voutn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
.end

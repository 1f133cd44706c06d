trim steps at the first code of every carry

.include spice/cdac.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vgnd vss 0 0
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10

* INPUT
vinp inp_src 0 dc {vcm} ac 0.5
rinp inp_src vinp 25
vinn inn_src 0 dc {vcm} ac 0.5 180
rinn inn_src vinn 25

* PHASES
* Bottom plates stay on the inputs with the top switch open, so the AC ratio
* is Cs over the whole top-plate capacitance.
vph1 phi1_src 0 {vdd}
rph1 phi1_src phi1 50
vph2b phi2_b_src 0 {vdd}
rph2b phi2_b_src phi2_b 50
vtrk trk_src 0 0
rtrk trk_src trk 50
vpd pd_src 0 0
rpd pd_src pd 50
ven en_src 0 {vdd}
ren en_src en 50
vbits bits_src 0 0
rbits bits_src bits 50

* TRIM BITS
vt0 t0_src 0 0
rt0 t0_src t0 50
vt1 t1_src 0 0
rt1 t1_src t1 50
vt2 t2_src 0 0
rt2 t2_src t2 50
vt3 t3_src 0 0
rt3 t3_src t3 50
vt4 t4_src 0 0
rt4 t4_src t4 50
vt5 t5_src 0 0
rt5 t5_src t5 50
vt6 t6_src 0 0
rt6 t6_src t6 50

* TOP PLATE
xdac vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b bits bits bits bits bits bits bits cdac
xtrimp vdd vss topp t0 t1 t2 t3 t4 t5 t6 trim_array
xtrimn vdd vss topn t0 t1 t2 t3 t4 t5 t6 trim_array
xtop vdd vss topp topn vcmi vrefp trk pd top_switch

* AMPLIFIER AND BIAS
xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
xamp vdd vss topn topp outp outn vbp pd residue_amp
cloadp outp vss 0.5p
cloadn outn vss 0.5p

* Every code solves a new operating point, so the tolerances are as tight as in the trim testbench.
* The open top plates float, so 1 Gohm to vcmi gives them an operating point.
* It moves the ratio at 1 MHz by under 1e-9.
rdcp topp vcmi 1g
rdcn topn vcmi 1g

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* The step of a carry of bit j is the same at every code that makes it, and the gain only falls as
* the code rises, so the largest step of each carry is at its lowest code, 2^j - 1 to 2^j. These 13
* codes therefore give the largest step of all 127 in any mismatch sample.

.control
set num_threads=1
op
let supply = v(vdd)
set supplytext = "$&supply"
destroy all

setplot new
set tableplot = $curplot
let codes = vector(13)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 64
let att = vector(13)
let index = 0
while index < 13
  let code = codes[index]
  let level = (floor(code / 1) - 2 * floor(code / 2)) * $supplytext
  alter vt0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * $supplytext
  alter vt1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * $supplytext
  alter vt2 dc = $&level
  let level = (floor(code / 8) - 2 * floor(code / 16)) * $supplytext
  alter vt3 dc = $&level
  let level = (floor(code / 16) - 2 * floor(code / 32)) * $supplytext
  alter vt4 dc = $&level
  let level = (floor(code / 32) - 2 * floor(code / 64)) * $supplytext
  alter vt5 dc = $&level
  let level = (floor(code / 64) - 2 * floor(code / 128)) * $supplytext
  alter vt6 dc = $&level

  ac lin 1 1meg 1meg
  let ratio = real((v(topp) - v(topn)) / (v(vinp) - v(vinn)))
  set ratiotext = "$&ratio"
  destroy
  setplot $tableplot
  let att[index] = $ratiotext
  let index = index + 1
end

* CARRY STEPS
* Gain falls as the code rises, so a reversed array gives negative steps and fails the row.
let carry0_pct = 100 * (att[0] - att[1]) / att[0]
let carry1_pct = 100 * (att[1] - att[2]) / att[1]
let carry2_pct = 100 * (att[3] - att[4]) / att[3]
let carry3_pct = 100 * (att[5] - att[6]) / att[5]
let carry4_pct = 100 * (att[7] - att[8]) / att[7]
let carry5_pct = 100 * (att[9] - att[10]) / att[9]
let carry6_pct = 100 * (att[11] - att[12]) / att[11]
let steps = vector(7)
let steps[0] = carry0_pct
let steps[1] = carry1_pct
let steps[2] = carry2_pct
let steps[3] = carry3_pct
let steps[4] = carry4_pct
let steps[5] = carry5_pct
let steps[6] = carry6_pct
let step_pct = vecmax(steps)
print carry0_pct carry1_pct carry2_pct carry3_pct carry4_pct carry5_pct carry6_pct
print step_pct
.endc

.end

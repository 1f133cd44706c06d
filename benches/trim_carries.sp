trim steps at the first code of every carry

.include spice/cdac.spice
.include benches/trim_pins.spice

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

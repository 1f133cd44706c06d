trim steps at the first code of every carry

.include spice/cdac.spice
.include benches/trim_pins.spice

* The step of a carry of bit j is the same at every code that makes it, and the gain only falls as
* the code rises, so the largest step of each carry is at its lowest code, 2^j - 1 to 2^j. These 13
* codes therefore give the largest step of all 127 in any mismatch sample.

.control
set num_threads=1

setplot new
set tableplot = $curplot
let supply = @vsup[dc]

* BASIS CODES
* As in the trim testbench, the admittance of the plates is the sum of one term per bit, so code 0,
* each bit alone and code 127 as a check take 9 operating points instead of 13.
let basis = vector(9)
let basis[0] = 0
let basis[1] = 1
let basis[2] = 2
let basis[3] = 4
let basis[4] = 8
let basis[5] = 16
let basis[6] = 32
let basis[7] = 64
let basis[8] = 127
let yr = vector(9)
let yi = vector(9)
let index = 0
while index < 9
  let code = basis[index]
  let level = (floor(code / 1) - 2 * floor(code / 2)) * supply
  alter vt0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vt1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vt2 dc = $&level
  let level = (floor(code / 8) - 2 * floor(code / 16)) * supply
  alter vt3 dc = $&level
  let level = (floor(code / 16) - 2 * floor(code / 32)) * supply
  alter vt4 dc = $&level
  let level = (floor(code / 32) - 2 * floor(code / 64)) * supply
  alter vt5 dc = $&level
  let level = (floor(code / 64) - 2 * floor(code / 128)) * supply
  alter vt6 dc = $&level

  ac lin 1 1meg 1meg
  let admittance = (v(vinp) - v(vinn)) / (v(topp) - v(topn))
  set acplot = $curplot
  setplot $tableplot
  let yr[index] = real({$acplot}.admittance)
  let yi[index] = imag({$acplot}.admittance)
  destroy $acplot
  let index = index + 1
end

* CARRY CODES
let codes = vector(14)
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
let codes[13] = 127
let att = vector(14)
let index = 0
while index < 14
  let code = codes[index]
  let sumr = yr[0]
  let sumi = yi[0]
  let bit = 0
  let weight = 1
  while bit < 7
    let on = floor(code / weight) - 2 * floor(code / (2 * weight))
    let sumr = sumr + on * (yr[bit + 1] - yr[0])
    let sumi = sumi + on * (yi[bit + 1] - yi[0])
    let bit = bit + 1
    let weight = 2 * weight
  end
  let att[index] = sumr / (sumr * sumr + sumi * sumi)
  let index = index + 1
end

* CHECK AGAINST CODE 127
let direct = yr[8] / (yr[8] * yr[8] + yi[8] * yi[8])
let closure_ppm = 1e6 * (att[13] / direct - 1)
print closure_ppm

* CARRY STEPS
* Gain falls as the code rises, so a reversed array gives negative steps and fails the row.
if abs(closure_ppm) > 1
  echo "trim_carries: codes built from the bits miss the direct solution of code 127, steps not printed"
else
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
end
.endc

.end

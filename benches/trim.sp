trim attenuation at the 128 codes

.include spice/cdac.spice
.include benches/trim_pins.spice

* Each solved code has its own operating point. At the default tolerances the solution was loose
* enough to move the ratio between codes, which showed as a false 0.4045% step at ff (0.3919% with
* the tolerances in the included file).

* Each bit is a branch from a top plate to AC ground, and both arrays take the same code, so the
* differential input admittance of the plates, (vinp - vinn) / (topp - topn), is the sum of one
* term per bit. The deck solves code 0, each bit alone and code 127, and builds the other codes
* from the first eight. Every operating point needs gmin stepping, so this takes 9 of them instead
* of 128. Code 127 is solved directly as a check, and the table is not written if the built value
* misses it by more than 1 ppm.

.control
set num_threads=1

setplot new
set tableplot = $curplot
let supply = @vsup[dc]

* BASIS CODES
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

* ALL CODES
let att = vector(128)
let code = 0
while code < 128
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
  let att[code] = sumr / (sumr * sumr + sumi * sumi)
  let code = code + 1
end

* CHECK AGAINST CODE 127
let direct = yr[8] / (yr[8] * yr[8] + yi[8] * yi[8])
let closure_ppm = 1e6 * (att[127] / direct - 1)
print closure_ppm
if abs(closure_ppm) > 1
  echo "trim: codes built from the bits miss the direct solution of code 127, table not written"
else
  let codes = vector(128)
  setscale codes
  wrdata trim_att.txt att
end
.endc

.end

trim attenuation at the 128 codes

.include spice/cdac.spice
.include benches/trim_pins.spice

* Every code solves a new operating point. At the default tolerances the solution was loose enough to
* move the ratio between codes, which showed as a false 0.4045% step at ff (0.3919% with the
* tolerances in the included file).

.control
set num_threads=1
op
let supply = v(vdd)
set supplytext = "$&supply"
destroy all

setplot new
set tableplot = $curplot
let att = vector(128)
let code = 0
while code < 128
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
  let att[code] = $ratiotext
  let code = code + 1
end

let codes = vector(128)
setscale codes
wrdata trim_att.txt att
.endc

.end

amp_loop: local loop gain of the residue amplifier, broken at V_X

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Ven en_src 0 {vdd}
Ren en_src en 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* BLOCKS
Xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
Xamp vdd vss inp inn outp outn vbp pd residue_amp
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rinp vcmi inp 25
Rinn vcmi inn 25

* LOOP PROBES
* Every loop is probed by voltage and then current injection (Middlebrook's method), with the other
* loops closed. Each source lies across a test-point resistor (RG1, RG2, RT1, RT2), which stays in
* because the extracted netlists renumber it. It draws only the source's current under voltage
* injection and carries none under current injection, so the measured loop is the same.
Vprobep xamp.gxm xamp.vxm 0 ac 0
Iprobep 0 xamp.vxm 0 ac 0
Vproben xamp.gxp xamp.vxp 0 ac 0
Iproben 0 xamp.vxp 0 ac 0
Vprobec vbp xbias.vbpo 0 ac 0
Iprobec 0 xbias.vbpo 0 ac 0
Vprobeb xbias.vfb vcmi 0 ac 0
Iprobeb 0 vcmi 0 ac 0

.control
set num_threads=1
set units=degrees
save xamp.vxm xamp.gxm xamp.vxp xamp.gxp vbp xbias.vbpo xbias.vfb vcmi i(vprobep) i(vproben) i(vprobec) i(vprobeb)

* AMPLIFIER SIDE P
alter vprobep acmag=1
ac dec 40 1e3 1e11
let tv = -v(xamp.vxm)/v(xamp.gxm)
set vplot = $curplot
alter vprobep acmag=0
alter iprobep acmag=1
ac dec 40 1e3 1e11
let iy = -i(vprobep)
let ti = (1 - iy)/iy
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = ph(loop)
meas ac ugfp when loopdb=0 fall=1
meas ac php find loopph at=ugfp
let pmp = 180 + php
let lowp = loopdb[0]
set pmp = "$&pmp"
set lowp = "$&lowp"
set ugfp = "$&ugfp"
alter iprobep acmag=0

* AMPLIFIER SIDE N
alter vproben acmag=1
ac dec 40 1e3 1e11
let tv = -v(xamp.vxp)/v(xamp.gxp)
set vplot = $curplot
alter vproben acmag=0
alter iproben acmag=1
ac dec 40 1e3 1e11
let iy = -i(vproben)
let ti = (1 - iy)/iy
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = ph(loop)
meas ac ugfn when loopdb=0 fall=1
meas ac phn find loopph at=ugfn
let pmn = 180 + phn
let lown = loopdb[0]
set pmn = "$&pmn"
set lown = "$&lown"
set ugfn = "$&ugfn"
alter iproben acmag=0

* COMMON-MODE LOOP
alter vprobec acmag=1
ac dec 40 1e3 1e11
let tv = -v(xbias.vbpo)/v(vbp)
set vplot = $curplot
alter vprobec acmag=0
alter iprobec acmag=1
ac dec 40 1e3 1e11
let iy = -i(vprobec)
let ti = (1 - iy)/iy
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = ph(loop)
meas ac ugfc when loopdb=0 fall=1
meas ac phc find loopph at=ugfc
let pmc = 180 + phc
let lowc = loopdb[0]
set pmc = "$&pmc"
set lowc = "$&lowc"
set ugfc = "$&ugfc"
alter iprobec acmag=0

* VCMI BUFFER
alter vprobeb acmag=1
ac dec 40 1e3 1e11
let tv = -v(vcmi)/v(xbias.vfb)
set vplot = $curplot
alter vprobeb acmag=0
alter iprobeb acmag=1
ac dec 40 1e3 1e11
let iy = -i(vprobeb)
let ti = (1 - iy)/iy
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = ph(loop)
meas ac ugfb when loopdb=0 fall=1
meas ac phb find loopph at=ugfb
let pmb = 180 + phb
let lowb = loopdb[0]
set pmb = "$&pmb"
set lowb = "$&lowb"
set ugfb = "$&ugfb"
alter iprobeb acmag=0

* RESULTS
let pm = $pmp
let pmother = $pmn
if pmother < pm
  let pm = pmother
end
echo "local loop: $lowp dB at 1 kHz, unity gain at $ugfp Hz (p), $ugfn Hz (n)"
echo "common-mode loop: $lowc dB at 1 kHz, unity gain at $ugfc Hz, phase margin $pmc deg"
echo "vcmi buffer: $lowb dB at 1 kHz, unity gain at $ugfb Hz, phase margin $pmb deg"
echo "phase_margin_deg = $&pm"
echo "cm_phase_margin_deg = $pmc"
echo "vcmi_phase_margin_deg = $pmb"
.endc
.end

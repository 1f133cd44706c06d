amp_dc: residue amplifier DC transfer around vcmi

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

* DIFFERENTIAL INPUT ABOUT VCMI
Vid vid 0 0
Einp inp_src vcmi vid 0 0.5
Einn inn_src vcmi vid 0 -0.5
Rinp inp_src inp 25
Rinn inn_src inn 25

.control
set num_threads=1
save v(outp) v(outn) v(vcmi) v(vbp) i(vdd)
dc Vid -0.06 0.06 0.002
wrdata amp_dc.txt v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end

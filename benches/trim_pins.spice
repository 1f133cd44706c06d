* The capacitor arrays, top switch, amplifier and bias for the trim testbenches. The deck that
* includes this file steps the trim sources vt0 to vt6 and reads the ratio by AC.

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
xdac vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits cdac
xtrimp vdd vss topp t0 t1 t2 t3 t4 t5 t6 trim_array
xtrimn vdd vss topn t0 t1 t2 t3 t4 t5 t6 trim_array
xtop vdd vss topp topn vcmi vrefp trk pd top_switch

* AMPLIFIER AND BIAS
xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
xamp vdd vss topn topp outp outn vbp pd residue_amp
cloadp outp vss 0.5p
cloadn outn vss 0.5p

* The open top plates float, so 10 Mohm to vcmi gives them an operating point. With 1 Gohm the
* switch leakage at ff, 85 C moved the plates' DC level with the code, and the codes built from the
* bits missed code 127 by 195 ppm. 10 Mohm is in quadrature at 1 MHz and moves the real part of the
* ratio by under 7 ppm, nearly the same at every code.
rdcp topp vcmi 10meg
rdcn topn vcmi 10meg

* KLU takes about 40% less CPU time than the default solver on these decks, and gives the same
* ratios to 1e-3 ppm at tt, ss, ff and the crossed cap corners.
* rshunt gives every node 10 Gohm to ground. Without it, at ff, 1.9 V, 85 C with high res and cap,
* the first codes solved settled on an operating point about 180 ppm apart from the later ones, and
* the built code 127 missed the direct one by 222 ppm. 0.1 nS is far below every branch at 1 MHz.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu rshunt=1e10

.subckt sub_adc vdd vss inp inn vrefp vrefn en trk lat d1 d2 d3 d4 d5 d6 d7
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7

* REFERENCE LADDER
Xladder vdd vss vrefp vrefn en t1 t2 t3 t4 t5 t6 t7 ladder

* SAMPLERS
* Each comparator holds its input and its two taps on capacitors of its own, opened by trk (phi1e)
* with the top plates. Its kick at lat then stays off the pins, the taps and the other comparators,
* and lands alike on its input and reference pairs.
Xsample1 vss inp inn trk sp1 sn1 sampler
Xsample2 vss inp inn trk sp2 sn2 sampler
Xsample3 vss inp inn trk sp3 sn3 sampler
Xsample4 vss inp inn trk sp4 sn4 sampler
Xsample5 vss inp inn trk sp5 sn5 sampler
Xsample6 vss inp inn trk sp6 sn6 sampler
Xsample7 vss inp inn trk sp7 sn7 sampler
Xhold1 vss t1 t7 trk rp1 rn1 sampler
Xhold2 vss t2 t6 trk rp2 rn2 sampler
Xhold3 vss t3 t5 trk rp3 rn3 sampler
Xhold4 vss t4 t4 trk rp4 rn4 sampler
Xhold5 vss t5 t3 trk rp5 rn5 sampler
Xhold6 vss t6 t2 trk rp6 rn6 sampler
Xhold7 vss t7 t1 trk rp7 rn7 sampler

* COMPARATORS
* Comparator k takes refp = tk and refn = t(8-k) through its hold sampler, so its threshold is
* (k - 4) x 75 mV and d1 to d7 form a thermometer code that rises with the input. uk and nk are
* comparator k's up and down decisions, both low until it decides, and drive the DAC.
Xcomp1 vdd vss sp1 sn1 rp1 rn1 lat d1 u1 n1 comparator
Xcomp2 vdd vss sp2 sn2 rp2 rn2 lat d2 u2 n2 comparator
Xcomp3 vdd vss sp3 sn3 rp3 rn3 lat d3 u3 n3 comparator
Xcomp4 vdd vss sp4 sn4 rp4 rn4 lat d4 u4 n4 comparator
Xcomp5 vdd vss sp5 sn5 rp5 rn5 lat d5 u5 n5 comparator
Xcomp6 vdd vss sp6 sn6 rp6 rn6 lat d6 u6 n6 comparator
Xcomp7 vdd vss sp7 sn7 rp7 rn7 lat d7 u7 n7 comparator

.ends sub_adc

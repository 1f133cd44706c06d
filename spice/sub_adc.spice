.subckt sub_adc vdd vss inp inn vrefp vrefn en lat d1 d2 d3 d4 d5 d6 d7
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7

* REFERENCE LADDER
Xladder vdd vss vrefp vrefn en t1 t2 t3 t4 t5 t6 t7 ladder

* COMPARATORS
* Comparator k takes refp = tk and refn = t(8-k), so its threshold is (k - 4) x 75 mV
* and d1 to d7 form a thermometer code that rises with the input. uk and nk are comparator k's
* up and down decisions, both low until it decides, and drive the DAC.
Xcomp1 vdd vss inp inn t1 t7 lat d1 u1 n1 comparator
Xcomp2 vdd vss inp inn t2 t6 lat d2 u2 n2 comparator
Xcomp3 vdd vss inp inn t3 t5 lat d3 u3 n3 comparator
Xcomp4 vdd vss inp inn t4 t4 lat d4 u4 n4 comparator
Xcomp5 vdd vss inp inn t5 t3 lat d5 u5 n5 comparator
Xcomp6 vdd vss inp inn t6 t2 lat d6 u6 n6 comparator
Xcomp7 vdd vss inp inn t7 t1 lat d7 u7 n7 comparator

.ends sub_adc

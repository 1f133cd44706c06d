.subckt cdac vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b
+ u1 u2 u3 u4 u5 u6 u7 n1 n2 n3 n4 n5 n6 n7

* UNIT SLICES
* A unit slice is two half slices on the same bit, because the netlisted slice takes no parameter.
x1a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u1 n1 cdac_slice
x1b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u1 n1 cdac_slice
x2a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u2 n2 cdac_slice
x2b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u2 n2 cdac_slice
x3a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u3 n3 cdac_slice
x3b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u3 n3 cdac_slice
x4a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u4 n4 cdac_slice
x4b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u4 n4 cdac_slice
x5a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u5 n5 cdac_slice
x5b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u5 n5 cdac_slice
x6a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u6 n6 cdac_slice
x6b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u6 n6 cdac_slice
x7a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u7 n7 cdac_slice
x7b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b u7 n7 cdac_slice

* FIXED HALVES
* One half on each reference centres the DAC, so Vdac = (D - 3.5) x Vref / 4.
xhigh vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b vdd vss cdac_slice
xlow vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b vss vdd cdac_slice

.ends cdac

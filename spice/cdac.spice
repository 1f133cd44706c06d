.subckt cdac vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d1 d2 d3 d4 d5 d6 d7

* UNIT SLICES
* A unit slice is two half slices on the same bit, because the netlisted slice takes no parameter.
x1a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d1 cdac_slice
x1b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d1 cdac_slice
x2a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d2 cdac_slice
x2b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d2 cdac_slice
x3a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d3 cdac_slice
x3b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d3 cdac_slice
x4a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d4 cdac_slice
x4b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d4 cdac_slice
x5a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d5 cdac_slice
x5b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d5 cdac_slice
x6a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d6 cdac_slice
x6b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d6 cdac_slice
x7a vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d7 cdac_slice
x7b vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b d7 cdac_slice

* FIXED HALVES
* One half on each reference centres the DAC, so Vdac = (D - 3.5) x Vref / 4.
xhigh vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b vdd cdac_slice
xlow vdd vss vinp vinn vrefp vrefn topp topn phi1 phi2_b vss cdac_slice

.ends cdac

* Comparator whose output stays at mid-supply, as a metastable latch would

.subckt comparator vdd vss inp inn refp refn lat q up down
Rupper vdd q 10k
Rlower q vss 10k
.ends comparator

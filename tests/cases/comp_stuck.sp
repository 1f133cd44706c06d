* Comparator whose output never leaves vss

.subckt comparator vdd vss inp inn refp refn lat q up down
Rq q vss 1k
Rin inp inn 1meg
.ends comparator

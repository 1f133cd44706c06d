* Ideal comparator whose trip point of +80 mV lies beyond the bisection bracket

.subckt comparator vdd vss inp inn refp refn lat q up down
Bdiff diff vss V = v(inp) - v(inn) - v(refp) + v(refn)
Btrack track vss V = v(vdd) - v(lat)
Shold diff held track vss hold_switch
Chold held vss 1p
Bq q vss V = v(held) > 80m ? v(vdd) : 0
.model hold_switch sw vt=0.9 vh=0.1 ron=10 roff=1e12
.ends comparator

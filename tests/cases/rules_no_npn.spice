* no npn13G2 in any cell that the synthetic layouts name
.subckt TOP a
.ends TOP

.subckt PAIR a
.ends PAIR

.subckt SECOND a
.ends SECOND

.subckt pair a b vss
Cw0 a b 1.5q
.ends

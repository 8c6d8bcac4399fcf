* single-finger devices sized with the milli suffix, one with ng=1 and one without ng
.subckt pair a b c vss
xm1 a b c vss sg13_lv_nmos w=0.0015m l=130n ng=1
xm2 c b a vss sg13_lv_pmos W=0.003M L=0.00013m
.ends

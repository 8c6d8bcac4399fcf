* a device without its length
.subckt pair a b c vss
xm1 a b c vss sg13_lv_nmos w=4u ng=2
.ends

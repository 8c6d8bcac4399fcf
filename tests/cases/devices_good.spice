* two devices, one continued on a second line
.subckt pair a b c vss
xm1 a b c vss sg13_lv_nmos w=4u l=260n
+ ng=2
xm2 c b a vss sg13_lv_pmos w=1e-6 l=0.13u
.ends

* a device multiplied by m=, which the layout must refuse
.subckt pair a b c vss
xm1 a b c vss sg13_lv_nmos w=4u l=0.26u ng=2 m=2
.ends

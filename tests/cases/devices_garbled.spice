* a width that is not a number
.subckt pair a b c vss
xm1 a b c vss sg13_lv_nmos w=4q l=0.26u ng=2
.ends

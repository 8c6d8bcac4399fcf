* odd widths over two and three fingers
.subckt odd a b c vss
xm1 a b c vss sg13_lv_nmos w=3u l=0.13u ng=2
xm2 a b c vss sg13_lv_nmos w=3u l=0.13u ng=3
.ends

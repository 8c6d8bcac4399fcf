* comparator with its inn side missing

.subckt comparator_late clk inp inn outp outn rdy vdd vss
xm1a xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends

* matched nets just inside 1 % and clock coupling 0.009 fF apart
.subckt comparator_late clk inp inn outp outn rdy vdd vss
C0 xn vss 10f
C1 xp__n2 vss 10.099f
C2 on vss 5f
C3 op vss 5f
C4 sp vss 3f
C5 sn vss 3f
C6 inp vss 10.009f
C7 inn vss 10f
C8 clk inp__a1 0.050f
C9 clk__b2 inn 0.059f
C10 clk vss 1f
.ends

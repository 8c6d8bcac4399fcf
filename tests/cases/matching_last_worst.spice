* the worst pair is the last one named, inp and inn 2 % apart
.subckt comparator_late clk inp inn outp outn rdy vdd vss
C0 xn vss 10f
C1 xp vss 10.05f
C2 on vss 5f
C3 op vss 5f
C4 sp vss 3f
C5 sn vss 3f
C6 inp vss 10f
C7 inn vss 10.202f
C8 clk inp 0.05f
C9 clk inn 0.05f
.ends

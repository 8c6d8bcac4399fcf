* matched nets just past 1 % on xn, xp and clock coupling 0.0105 fF apart
.subckt comparator_late clk inp inn outp outn rdy vdd vss
C0 xn vss 10f
C1 xp vss 10.102f
C2 on vss 5f
C3 op vss 5f
C4 sp vss 3f
C5 sn vss 3f
C6 inp vss 10.0105f
C7 inn vss 10f
C8 clk inp 0.050f
C9 clk inn 0.0605f
.ends

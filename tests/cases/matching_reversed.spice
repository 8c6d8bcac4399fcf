* matching_past.spice with the larger value on the other side of each pair
.subckt comparator_late clk inp inn outp outn rdy vdd vss
C0 xn vss 10.102f
C1 xp vss 10f
C2 on vss 5f
C3 op vss 5f
C4 sp vss 3f
C5 sn vss 3f
C6 inp vss 10f
C7 inn vss 10.0105f
C8 clk inp 0.0605f
C9 clk inn 0.050f
.ends

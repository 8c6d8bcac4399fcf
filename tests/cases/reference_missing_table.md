表 1
Table 1 Test table 1

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1
2	256	7.0	1

表 2
Table 2 Test table 2

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1

表 3
Table 3 Test table 3

k	Cu(k)	er(k) [LSB]
1	256	28.1

表 4
Table 4 Test table 4

k	Cu(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1

表 6
Table 6 Test table 6

k	Cu(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1


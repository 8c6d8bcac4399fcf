表 1
Table 1 Test table 1

k	C(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1


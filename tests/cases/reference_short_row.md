表 1
Table 1 Test table 1

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1
2	256	7.0


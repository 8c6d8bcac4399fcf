表 1
Table 1 Test table 1

k	DAC(k)	er(k) [LSB]	tolerance [LSB]
1	512	7.0	1


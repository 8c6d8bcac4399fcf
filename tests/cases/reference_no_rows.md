表 1
Table 1 Test table 1

k	DAC(k)	er(k) [LSB]	許容値 [LSB]

表 2
Table 2 Test table 2

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1


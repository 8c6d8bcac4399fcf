表 1
Table 1 Test table 1

k	DAC(k)
1	512


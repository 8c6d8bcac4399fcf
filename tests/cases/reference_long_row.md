表 3
Table 3 Test table 3

k	Cu(k)	er(k) [LSB]
1	256	28.1
2	128	14.0	1


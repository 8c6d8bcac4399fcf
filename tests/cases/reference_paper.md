# 比較器オフセットのデジタル補正

表 1 に従来のアルゴリズムを示す。

表 1 従来のアルゴリズム  
Table 1 Conventional 10b SAR ADC algorithm with two comparators

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	1
2	256	7.0	1
3	128	7.0	1

表 2 提案アルゴリズム  
Table 2 Proposed 10b SAR ADC algorithm with two comparators

k	DAC(k)	er(k) [LSB]	許容値 [LSB]
1	512	7.0	8
2	256	7.0	8

表 3 2 進アルゴリズム

Table 3 10bit binary SAR ADC algorithm

k	Cu(k)	er(k) [LSB]
1	256	28.1
2	128	14.0
3	64	7.0

表 4 冗長アルゴリズム

Table 4 10-bit 11-step algorithm for a charge-sharing SAR ADC

k	Cu(k)	er(k) [LSB]	許容値 [LSB]
1	237	31.4	32
2	127	16.6	18

表 5 従来アルゴリズム

Table 5 Conventional charge-sharing binary SAR ADC algorithm with two comparators

k	Cu(k)	er(k) [LSB]	許容値 [LSB]
1	256	11.3	1
2	128	13.3	1


図 1 SAR ADC の構成図.

Fig. 1 SAR ADC block diagram.

表 6 提案アルゴリズム

Table 6 Proposed charge-sharing non-binary SAR ADC algorithm with two comparators

k	Cu(k)	er(k) [LSB]	許容値 [LSB]
1	256	11.4	16
2	128	13.4	16
3	16	0.4	0


図 2 コンパレータを 2 用いた SAR ADC の構成図.

Fig. 2 Block diagram of an SAR ADC with two comparators.

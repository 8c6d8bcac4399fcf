* comparator_late, extracted by Magic
.subckt comparator_late clk inp inn outp outn rdy vdd vss
X0 vdd__label6xt9 clk__label4xt4 xn vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0
X1 rdy__label5xt0 rdyb vdd__label6xt2 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0
X2 tail__a_n1574_1140t1 inp__label0xt2 xn__a_n1190_1140t2 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X3 vdd__label6xt3 op__a_n750_3060t2 sn__a_416_2560t1 vdd__label6xt0 sg13_lv_pmos ad=0.54725p pd=2.73u as=0.1545p ps=1.63u
+ w=0.3u l=0.13u pre_layout=0
X4 outp__label3xt0 sn__a_416_2560t2 vss__label7xt7 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.31125p ps=1.73u w=0.5u l=0.13u pre_layout=0
X5 xp__a_n1446_1140t2 inn__label1xt2 tail__a_n1574_1140t1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X6 outp__label3xt1 outn__label2xt2 n1 vdd__label6xt0 sg13_lv_pmos ad=1.03p pd=5.03u as=0.73p ps=2.73u w=2u l=0.13u pre_layout=0
X7 n1 sn__a_416_2560t2 vdd__label6xt3 vdd__label6xt0 sg13_lv_pmos ad=0.73p pd=2.73u as=0.54725p ps=2.73u w=2u l=0.13u pre_layout=0
X8 vss__label7xt3 sp outn__label2xt1 vss sg13_lv_nmos ad=0.31125p pd=1.73u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0
X9 xn__a_n1190_1140t5 inp__label0xt0 tail__a_n1574_1140t4 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X10 vss__label7xt7 op__a_n750_3060t2 sn__a_416_2560t0 vss sg13_lv_nmos ad=0.31125p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0
X11 vdd__label6xt1 sp n2 vdd__label6xt0 sg13_lv_pmos ad=0.54725p pd=2.73u as=0.73p ps=2.73u w=2u l=0.13u pre_layout=0
X12 outn__label2xt1 outp__label3xt3 vss__label7xt33 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0
X13 vss__label7xt1 sn n4 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0
X14 n3 sp__a_n1540_2560t2 vss__label7xt25 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0
X15 op__a_n750_3060t1 on__a_n1368_2960t2 xp__a_n1446_1140t0 vss sg13_lv_nmos ad=1.03p pd=5.03u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0
X16 sp__a_n1540_2560t1 on vdd__label6xt1 vdd__label6xt0 sg13_lv_pmos ad=0.1545p pd=1.63u as=0.54725p ps=2.73u w=0.3u l=0.13u pre_layout=0
X17 n4 outn__label2xt3 rdyb__a_n261_2410t1 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0
X18 tail__a_n1574_1140t4 inn__label1xt0 xp__a_n1446_1140t5 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X19 vss__label7xt30 clk__label4xt0 tail__a_n1574_1140t10 vss sg13_lv_nmos ad=0.39p pd=2.39u as=0.69p ps=4.69u w=2u l=0.13u pre_layout=0
X20 n2 outp__label3xt3 outn__label2xt0 vdd__label6xt0 sg13_lv_pmos ad=0.73p pd=2.73u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0
X21 n5__a_n562_3470t0 sn rdyb__a_n261_2410t0 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0
X22 rdyb__a_n261_2410t2 outp__label3xt2 n3 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0
X23 vdd__label6xt8 sp__a_n1540_2560t2 n5__a_n562_3470t1 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u
+ w=1u l=0.13u pre_layout=0
X24 rdyb__a_n261_2410t0 outn__label2xt3 n5__a_n562_3470t2 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u
+ w=1u l=0.13u pre_layout=0
X25 tail__a_n1574_1140t11 clk__label4xt0 vss__label7xt30 vss sg13_lv_nmos ad=0.69p pd=4.69u as=0.39p ps=2.39u w=2u l=0.13u pre_layout=0
X26 n5 outp__label3xt2 vdd__label6xt8 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0
X27 sp__a_n1540_2560t0 on vss__label7xt3 vss sg13_lv_nmos ad=0.515p pd=3.03u as=0.31125p ps=1.73u w=1u l=0.13u pre_layout=0
X28 op__a_n750_3060t0 on__a_n1368_2960t2 vdd__label6xt4 vdd__label6xt0 sg13_lv_pmos ad=0.6225p pd=2.73u as=1.03p ps=5.03u
+ w=2u l=0.13u pre_layout=0
X29 xn__a_n1190_1140t0 op on__a_n1368_2960t0 vss sg13_lv_nmos ad=1.03p pd=5.03u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0
X30 vdd__label6xt11 clk__label4xt2 op__a_n750_3060t0 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.6225p ps=2.73u
+ w=1u l=0.13u pre_layout=0
X31 on__a_n1368_2960t1 clk__label4xt3 vdd__label6xt9 vdd__label6xt0 sg13_lv_pmos ad=0.6225p pd=2.73u as=0.365p ps=1.73u
+ w=1u l=0.13u pre_layout=0
X32 rdy__label5xt1 rdyb vss__label7xt5 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0
X33 vdd__label6xt5 op on__a_n1368_2960t1 vdd__label6xt0 sg13_lv_pmos ad=1.03p pd=5.03u as=0.6225p ps=2.73u w=2u l=0.13u pre_layout=0
X34 xp clk__label4xt1 vdd__label6xt11 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0
X35 vss__label7xt28 outn__label2xt2 outp__label3xt0 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0
Rw0 vdd vdd__label6xn13 25
Rw1 vdd__label6xn13 vdd__label6xt0 25
Rw2 vdd__label6xt0 vdd__label6xt1 25
Rw3 vdd__label6xt1 vdd__label6xt11 25
Rw4 vdd__label6xt11 vdd__label6xt2 25
Rw5 vdd__label6xt2 vdd__label6xt3 25
Rw6 vdd__label6xt3 vdd__label6xt4 25
Rw7 vdd__label6xt4 vdd__label6xt5 25
Rw8 vdd__label6xt5 vdd__label6xt8 25
Rw9 vdd__label6xt8 vdd__label6xt9 25
Rw10 clk clk__label4xn1 25
Rw11 clk__label4xn1 clk__label4xn3 25
Rw12 clk__label4xn3 clk__label4xt0 25
Rw13 clk__label4xt0 clk__label4xt1 25
Rw14 clk__label4xt1 clk__label4xt2 25
Rw15 clk__label4xt2 clk__label4xt3 25
Rw16 clk__label4xt3 clk__label4xt4 25
Rw17 xn xn__a_n1190_1140n2 25
Rw18 xn__a_n1190_1140n2 xn__a_n1190_1140n5 25
Rw19 xn__a_n1190_1140n5 xn__a_n1190_1140t0 25
Rw20 xn__a_n1190_1140t0 xn__a_n1190_1140t2 25
Rw21 xn__a_n1190_1140t2 xn__a_n1190_1140t5 25
Rw22 rdy rdy__label5xt0 25
Rw23 rdy__label5xt0 rdy__label5xt1 25
Rw24 rdyb rdyb__a_n261_2410n0 25
Rw25 rdyb__a_n261_2410n0 rdyb__a_n261_2410t0 25
Rw26 rdyb__a_n261_2410t0 rdyb__a_n261_2410t1 25
Rw27 rdyb__a_n261_2410t1 rdyb__a_n261_2410t2 25
Rw28 tail__a_n1574_1140n15 tail__a_n1574_1140n3 25
Rw29 tail__a_n1574_1140n3 tail__a_n1574_1140t1 25
Rw30 tail__a_n1574_1140t1 tail__a_n1574_1140t10 25
Rw31 tail__a_n1574_1140t10 tail__a_n1574_1140t11 25
Rw32 tail__a_n1574_1140t11 tail__a_n1574_1140t4 25
Rw33 inp inp__label0xn1 25
Rw34 inp__label0xn1 inp__label0xn2 25
Rw35 inp__label0xn2 inp__label0xt0 25
Rw36 inp__label0xt0 inp__label0xt2 25
Rw37 vss vss__label7xt1 25
Rw38 vss__label7xt1 vss__label7xt25 25
Rw39 vss__label7xt25 vss__label7xt28 25
Rw40 vss__label7xt28 vss__label7xt3 25
Rw41 vss__label7xt3 vss__label7xt30 25
Rw42 vss__label7xt30 vss__label7xt33 25
Rw43 vss__label7xt33 vss__label7xt5 25
Rw44 vss__label7xt5 vss__label7xt7 25
Rw45 op op__a_n750_3060n0 25
Rw46 op__a_n750_3060n0 op__a_n750_3060n1 25
Rw47 op__a_n750_3060n1 op__a_n750_3060t0 25
Rw48 op__a_n750_3060t0 op__a_n750_3060t1 25
Rw49 op__a_n750_3060t1 op__a_n750_3060t2 25
Rw50 sn sn__a_416_2560n0 25
Rw51 sn__a_416_2560n0 sn__a_416_2560t0 25
Rw52 sn__a_416_2560t0 sn__a_416_2560t1 25
Rw53 sn__a_416_2560t1 sn__a_416_2560t2 25
Rw54 outp outp__label3xn0 25
Rw55 outp__label3xn0 outp__label3xt0 25
Rw56 outp__label3xt0 outp__label3xt1 25
Rw57 outp__label3xt1 outp__label3xt2 25
Rw58 outp__label3xt2 outp__label3xt3 25
Rw59 xp xp__a_n1446_1140n1 25
Rw60 xp__a_n1446_1140n1 xp__a_n1446_1140n5 25
Rw61 xp__a_n1446_1140n5 xp__a_n1446_1140t0 25
Rw62 xp__a_n1446_1140t0 xp__a_n1446_1140t2 25
Rw63 xp__a_n1446_1140t2 xp__a_n1446_1140t5 25
Rw64 inn inn__label1xn1 25
Rw65 inn__label1xn1 inn__label1xn3 25
Rw66 inn__label1xn3 inn__label1xt0 25
Rw67 inn__label1xt0 inn__label1xt2 25
Rw68 outn outn__label2xn0 25
Rw69 outn__label2xn0 outn__label2xt0 25
Rw70 outn__label2xt0 outn__label2xt1 25
Rw71 outn__label2xt1 outn__label2xt2 25
Rw72 outn__label2xt2 outn__label2xt3 25
Rw73 sp sp__a_n1540_2560n0 25
Rw74 sp__a_n1540_2560n0 sp__a_n1540_2560t0 25
Rw75 sp__a_n1540_2560t0 sp__a_n1540_2560t1 25
Rw76 sp__a_n1540_2560t1 sp__a_n1540_2560t2 25
Rw77 on on__a_n1368_2960n0 25
Rw78 on__a_n1368_2960n0 on__a_n1368_2960n1 25
Rw79 on__a_n1368_2960n1 on__a_n1368_2960t0 25
Rw80 on__a_n1368_2960t0 on__a_n1368_2960t1 25
Rw81 on__a_n1368_2960t1 on__a_n1368_2960t2 25
Rw82 n5 n5__a_n562_3470n1 25
Rw83 n5__a_n562_3470n1 n5__a_n562_3470t0 25
Rw84 n5__a_n562_3470t0 n5__a_n562_3470t1 25
Rw85 n5__a_n562_3470t1 n5__a_n562_3470t2 25
Cw0 clk__label4xn1 inn__label1xn1 2.924e-17
Cw1 clk__label4xn1 inp__label0xn2 2.931e-17
Cw2 clk__label4xn1 on__a_n1368_2960n0 4.02e-17
Cw3 clk__label4xn1 op__a_n750_3060n0 4.01e-17
Cw4 clk__label4xn1 rdyb__a_n261_2410n0 1.361e-16
Cw5 clk__label4xn1 vdd__label6xn13 2.775e-16
Cw6 clk__label4xn1 vss 2.729e-16
Cw7 clk__label4xn1 xn__a_n1190_1140n2 5.57e-17
Cw8 clk__label4xn1 xp__a_n1446_1140n1 5.57e-17
Cw9 clk__label4xn3 inn__label1xt2 2.924e-17
Cw10 clk__label4xn3 inp__label0xt0 2.931e-17
Cw11 clk__label4xn3 n5__a_n562_3470n1 9.98e-17
Cw12 clk__label4xn3 on__a_n1368_2960t0 4.02e-17
Cw13 clk__label4xn3 op__a_n750_3060t0 4.01e-17
Cw14 clk__label4xn3 xn__a_n1190_1140t5 5.57e-17
Cw15 clk__label4xn3 xp__a_n1446_1140t5 5.57e-17
Cw16 inn__label1xn1 tail__a_n1574_1140n3 9e-16
Cw17 inn__label1xn1 vss 8e-16
Cw18 inn__label1xn1 xp__a_n1446_1140n5 6.4825e-16
Cw19 inn__label1xn3 tail__a_n1574_1140n15 9e-16
Cw20 inn__label1xn3 vss 8e-16
Cw21 inn__label1xn3 xp__a_n1446_1140n1 6.4825e-16
Cw22 inn__label1xt0 tail__a_n1574_1140t4 9e-16
Cw23 inn__label1xt0 vss 8e-16
Cw24 inn__label1xt0 xp__a_n1446_1140t5 6.4825e-16
Cw25 inn__label1xt2 tail__a_n1574_1140t1 9e-16
Cw26 inn__label1xt2 vss 8e-16
Cw27 inn__label1xt2 xp__a_n1446_1140t2 6.4825e-16
Cw28 inp__label0xn1 tail__a_n1574_1140n3 9e-16
Cw29 inp__label0xn1 vss 8e-16
Cw30 inp__label0xn1 xn__a_n1190_1140n5 6.463e-16
Cw31 inp__label0xn2 tail__a_n1574_1140n15 9e-16
Cw32 inp__label0xn2 vss 8e-16
Cw33 inp__label0xn2 xn__a_n1190_1140n2 6.463e-16
Cw34 inp__label0xt0 tail__a_n1574_1140t4 9e-16
Cw35 inp__label0xt0 vss 8e-16
Cw36 inp__label0xt0 xn__a_n1190_1140t5 6.463e-16
Cw37 inp__label0xt2 tail__a_n1574_1140t1 9e-16
Cw38 inp__label0xt2 vss 8e-16
Cw39 inp__label0xt2 xn__a_n1190_1140t2 6.463e-16
Cw40 on__a_n1368_2960n0 op__a_n750_3060n0 9e-16
Cw41 on__a_n1368_2960n0 vss 7.308e-16
Cw42 on__a_n1368_2960n1 vdd__label6xt0 6e-16
Cw43 on__a_n1368_2960n1 vss 7.308e-16
Cw44 on__a_n1368_2960t0 op__a_n750_3060t0 9e-16
Cw45 on__a_n1368_2960t0 vss 7.308e-16
Cw46 on__a_n1368_2960t1 vdd__label6xn13 6e-16
Cw47 on__a_n1368_2960t1 vss 7.308e-16
Cw48 op__a_n750_3060n0 vss 7.307e-16
Cw49 op__a_n750_3060n1 vdd__label6xt0 6e-16
Cw50 op__a_n750_3060n1 vss 7.307e-16
Cw51 op__a_n750_3060t0 vss 7.307e-16
Cw52 op__a_n750_3060t1 vdd__label6xn13 6e-16
Cw53 op__a_n750_3060t1 vss 7.307e-16
Cw54 outn__label2xn0 outp__label3xn0 3.5e-16
Cw55 outn__label2xn0 sp__a_n1540_2560n0 1.46e-16
Cw56 outp__label3xn0 sn__a_416_2560n0 1.5e-16
Cw57 rdy__label5xt0 vss 4.2e-16
Cw58 rdyb__a_n261_2410n0 vss 3e-16
Cw59 sn__a_416_2560n0 vdd__label6xn13 7.5e-16
Cw60 sn__a_416_2560n0 vss 9e-16
Cw61 sn__a_416_2560t0 vdd__label6xt0 7.5e-16
Cw62 sn__a_416_2560t0 vss 9e-16
Cw63 sp__a_n1540_2560n0 vdd__label6xn13 7.5e-16
Cw64 sp__a_n1540_2560n0 vss 9e-16
Cw65 sp__a_n1540_2560t0 vdd__label6xt0 7.5e-16
Cw66 sp__a_n1540_2560t0 vss 9e-16
Cw67 tail__a_n1574_1140n15 xn__a_n1190_1140n2 4.863e-16
Cw68 tail__a_n1574_1140n15 xp__a_n1446_1140n1 4.859e-16
Cw69 tail__a_n1574_1140n3 xn__a_n1190_1140n5 4.863e-16
Cw70 tail__a_n1574_1140n3 xp__a_n1446_1140n5 4.859e-16
Cw71 tail__a_n1574_1140t1 vss 8.122e-16
Cw72 tail__a_n1574_1140t1 xn__a_n1190_1140t2 4.863e-16
Cw73 tail__a_n1574_1140t1 xp__a_n1446_1140t2 4.859e-16
Cw74 tail__a_n1574_1140t4 vss 8.122e-16
Cw75 tail__a_n1574_1140t4 xn__a_n1190_1140t5 4.863e-16
Cw76 tail__a_n1574_1140t4 xp__a_n1446_1140t5 4.859e-16
Cw77 vdd__label6xn13 vss 1.987e-16
Cw78 vdd__label6xn13 xn__a_n1190_1140n2 5.78e-17
Cw79 vdd__label6xn13 xp__a_n1446_1140n1 5.7e-17
Cw80 vdd__label6xt0 vss 5.962e-16
Cw81 vdd__label6xt0 xn__a_n1190_1140t5 5.78e-17
Cw82 vdd__label6xt0 xp__a_n1446_1140t5 5.7e-17
Cw83 vss xn__a_n1190_1140n2 9.817e-16
Cw84 vss xn__a_n1190_1140n5 9.817e-16
Cw85 vss xn__a_n1190_1140t2 9.817e-16
Cw86 vss xn__a_n1190_1140t5 9.817e-16
Cw87 vss xp__a_n1446_1140n1 9.877e-16
Cw88 vss xp__a_n1446_1140n5 9.877e-16
Cw89 vss xp__a_n1446_1140t2 9.877e-16
Cw90 vss xp__a_n1446_1140t5 9.877e-16
Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843e-16
Cw92 xn__a_n1190_1140t2 xp__a_n1446_1140t2 6.843e-16
.ends comparator_late

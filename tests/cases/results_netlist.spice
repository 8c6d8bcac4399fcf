* two nets and ground, extracted by Magic
.subckt pair a b vss
Rw0 a a__label1xt0 2.5
Cw0 a__label1xt0 b 1.5e-15
Cw1 a b__a_10_20n0 2f
+
Cw2 a vss 0.5f
Cw3 b__a_10_20n0 vss 1e-15
.ends

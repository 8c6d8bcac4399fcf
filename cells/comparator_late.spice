* late comparator: StrongARM latch with SR output stage and ready

.subckt comparator_late clk inp inn outp outn rdy vdd vss

* input pair, six two-finger devices a side, and clocked tail
xm1a xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm1b xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm1c xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm1d xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm1e xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm1f xn inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2a xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2b xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2c xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2d xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2e xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
xm2f xp inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
* dummies at both ends of the pair's diffusion, held off, outer side on vss
xmd1 tail vss vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmd2 tail vss vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cross-coupled latch
xm3 on op xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 op on xp vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset of the outputs and of the pair drains
xm7 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm8 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm9 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm10 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output buffers, equal load on both latch nodes
* The strong nmos sets their threshold below the latch's metastable level, so sp
* and sn both stay low until the latch has resolved.
xm11 sp on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm12 sp on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm13 sn op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm14 sn op vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* nor latch holds the decision through reset
xm15 outp sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm16 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm17 outp outn n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm18 n1 sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm19 outn sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm20 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm21 outn outp n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm22 n2 sp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ready, rdy = sp.outp + sn.outn
* Ready follows the rising output, and still rises when the held decision repeats.
xm23 rdyb outp n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm24 n3 sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm25 rdyb outn n4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm26 n4 sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm27 n5 outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm28 n5 sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm29 rdyb outn n5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm30 rdyb sn n5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm31 rdy rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm32 rdy rdyb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

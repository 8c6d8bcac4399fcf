* capacitor corners of a small made-up kit

.LIB cap_typ_mismatch
.param cap_carea = 7.0E-15
.include capacitors_mod_mismatch.lib
.ENDL cap_typ_mismatch

.LIB cap_typ
.param cap_carea = 2.0E-15x
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*2.0E-15
.include capacitors_mod.lib
.ENDL cap_wcs

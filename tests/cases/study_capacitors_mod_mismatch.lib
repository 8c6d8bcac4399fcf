* capacitor models with mismatch of a small made-up kit

.model cmim_core C (TC1=1E-6 TNOM=27 CJ=cap_carea CJSW=50E-18)

.subckt cap_rfcmim PLUS MINUS bn
.param cap_carea_mm='agauss(1, 0.05, (mm_ok != 1 ? 0 : 1))'
.ends cap_rfcmim

.subckt cap_cmim PLUS MINUS
.param l=5u
.param w=5u
.param mm_ok=1
.param sf=1E-6
.param ic=1E10
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
.if (ic>1E9)
  C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.else
  C1 PLUS MINUS cmim_core l=l/sf w=w/sf ic=ic scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.endif
.ends cap_cmim

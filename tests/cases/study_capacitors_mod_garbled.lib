* capacitor models of a small made-up kit

.model cmim_other C (CJ=cap_carea CJSW=90E-18)
.model cmim_core C (TC1=1E-6 TNOM=27 CJ=cap_carea CJSW=fifty)

.subckt cap_cmim PLUS MINUS
.param l=5u
.param w=5u
.param sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim

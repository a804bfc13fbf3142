* cap_cmim without mismatch, in the kit's form
.model cmim_core C (CJ=cap_carea CJSW=40E-18)
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=0
.param sf=1E-6
R1 PLUS 1 r=55m
C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim

* cap_cmim whose spread does not scale with its area
.model cmim_core C (CJ=cap_carea CJSW=40E-18)
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
C1 PLUS MINUS cmim_core l=l w=w scale='cap_carea_mm'
.ends cap_cmim

* Capacitor corners for the model's tests, in the kit's form with made-up values
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_typ_mismatch
.param cap_carea = 1.5E-15
.include capacitors_mod_mismatch.lib
.ENDL cap_typ_mismatch

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_flat.lib
.ENDL cap_wcs

.LIB cap_wcs_mismatch
.param cap_carea = 1.1*1.5E-15
.include capacitors_flat.lib
.ENDL cap_wcs_mismatch

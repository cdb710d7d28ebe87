* A cut-down mismatch library in the kit's form, for the constant reader.
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022

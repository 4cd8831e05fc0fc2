* mismatch parameters in the kit's form, round numbers for the hand figure
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.002
.param sg13g2_lv_pmos_factuo_mm  = 0.0033

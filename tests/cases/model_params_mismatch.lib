*-------------------------------------------------------------------------------
* model_params_mismatch.lib   kit mismatch parameters in the kit's form
*-------------------------------------------------------------------------------
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim

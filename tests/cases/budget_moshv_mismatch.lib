* stand-in for the kit's hv mismatch parameters, each value distinct
.param sg13g2_hv_nmos_delvto_mm  = 0.0071
.param sg13g2_hv_nmos_factuo_mm  = 0.0052
.param sg13g2_hv_nmos_dw_mm      = 3.1e-9
.param sg13g2_hv_nmos_dl_mm      = 3.3e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.0047
.param sg13g2_hv_pmos_factuo_mm  = 0.0043
.param sg13g2_hv_pmos_dw_mm      = 3.5e-9
.param sg13g2_hv_pmos_dl_mm      = 3.7e-9

* Mismatch parameters, each written with another SPICE scale suffix
.param sg13g2_hv_nmos_delvto_mm = 7e-6k
.param sg13g2_hv_nmos_factuo_mm = 5e-9Meg
.param sg13g2_hv_nmos_dw_mm     = 3e-18G
.param sg13g2_hv_nmos_dl_mm     = 3e-21t

.param sg13g2_hv_pmos_delvto_mm = 4500u
.param sg13g2_hv_pmos_factuo_mm = 4M
.param sg13g2_hv_pmos_dw_mm     = 3000p
.param sg13g2_hv_pmos_dl_mm     = 3000000F

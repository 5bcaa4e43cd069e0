# ============================================================================
# model_garbled.toml   model file cut off inside a row
# ============================================================================

[sg13_hv_nmos]
w_um  = 0.5
vds_v = 1

fit = [
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  1.500e-07, n =  1.280e+00, vt0 =  5.570e-01, rms_log

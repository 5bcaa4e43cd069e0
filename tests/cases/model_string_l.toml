# ============================================================================
# model_string_l.toml   model file with a fit row length given as a string
# ============================================================================

[sg13_hv_nmos]
w_um  = 0.5
vds_v = 1

fit = [
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  1.500e-07, n =  1.280e+00, vt0 =  5.570e-01, rms_log_error =  3.700e-02 },
]

temperature = [
  { corner = "tt", l_um =   10, is_per_square =  1.500e-07, n =  1.280e+00, vt0 =  5.570e-01, phi_v =  1.500e+00, dn_dt =  3.000e-05, dvt0_dt = -9.600e-04, mobility_m =  6.200e-01, rms_weak =  8.100e-02, rms_moderate =  5.700e-02, rms_strong =  2.900e-02, rms_triode =  5.400e-02 },
]

flicker = [
  { l_um =   10, density_a = 1e-07, k_v2um2 =  4.900e-10, af =  1.000e+00 },
]

[sg13_hv_pmos]
w_um  = 0.5
vds_v = 1

fit = [
  { corner = "tt", temp_c =  27, l_um = "10", is_per_square =  1.500e-07, n =  1.280e+00, vt0 =  5.570e-01, rms_log_error =  3.700e-02 },
]

temperature = [
  { corner = "tt", l_um =   10, is_per_square =  1.500e-07, n =  1.280e+00, vt0 =  5.570e-01, phi_v =  1.500e+00, dn_dt =  3.000e-05, dvt0_dt = -9.600e-04, mobility_m =  6.200e-01, rms_weak =  8.100e-02, rms_moderate =  5.700e-02, rms_strong =  2.900e-02, rms_triode =  5.400e-02 },
]

flicker = [
  { l_um =   10, density_a = 1e-07, k_v2um2 =  4.900e-10, af =  1.000e+00 },
]

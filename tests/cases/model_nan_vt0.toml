# ============================================================================
# model_nan_vt0.toml   model file with a vt0 that is not a number
# ============================================================================
# A copy of model/ekv_fit.toml of commit 0fd1766. Only the nMOS fit row
# at tt, 27 C, L = 10 um is changed, to vt0 = nan.

[sg13_hv_nmos]
w_um  = 0.5
vds_v = 1

fit = [
  { corner = "tt", temp_c = -20, l_um = 0.45, is_per_square =  2.391e-07, n =  1.201e+00, vt0 =  6.226e-01, rms_log_error =  5.704e-02 },
  { corner = "tt", temp_c =  27, l_um = 0.45, is_per_square =  2.639e-07, n =  1.223e+00, vt0 =  5.930e-01, rms_log_error =  5.249e-02 },
  { corner = "tt", temp_c =  80, l_um = 0.45, is_per_square =  2.922e-07, n =  1.255e+00, vt0 =  5.531e-01, rms_log_error =  4.913e-02 },
  { corner = "tt", temp_c = -20, l_um =  0.6, is_per_square =  2.135e-07, n =  1.157e+00, vt0 =  6.413e-01, rms_log_error =  5.392e-02 },
  { corner = "tt", temp_c =  27, l_um =  0.6, is_per_square =  2.325e-07, n =  1.183e+00, vt0 =  6.084e-01, rms_log_error =  4.905e-02 },
  { corner = "tt", temp_c =  80, l_um =  0.6, is_per_square =  2.534e-07, n =  1.214e+00, vt0 =  5.645e-01, rms_log_error =  4.477e-02 },
  { corner = "tt", temp_c = -20, l_um =    1, is_per_square =  1.975e-07, n =  1.158e+00, vt0 =  6.270e-01, rms_log_error =  4.908e-02 },
  { corner = "tt", temp_c =  27, l_um =    1, is_per_square =  2.171e-07, n =  1.190e+00, vt0 =  5.906e-01, rms_log_error =  4.585e-02 },
  { corner = "tt", temp_c =  80, l_um =    1, is_per_square =  2.365e-07, n =  1.222e+00, vt0 =  5.421e-01, rms_log_error =  4.234e-02 },
  { corner = "tt", temp_c = -20, l_um =    2, is_per_square =  1.912e-07, n =  1.186e+00, vt0 =  6.046e-01, rms_log_error =  4.158e-02 },
  { corner = "tt", temp_c =  27, l_um =    2, is_per_square =  2.086e-07, n =  1.213e+00, vt0 =  5.646e-01, rms_log_error =  3.845e-02 },
  { corner = "tt", temp_c =  80, l_um =    2, is_per_square =  2.266e-07, n =  1.242e+00, vt0 =  5.123e-01, rms_log_error =  3.515e-02 },
  { corner = "tt", temp_c = -20, l_um =    5, is_per_square =  1.312e-07, n =  1.240e+00, vt0 =  6.009e-01, rms_log_error =  3.535e-02 },
  { corner = "tt", temp_c =  27, l_um =    5, is_per_square =  1.651e-07, n =  1.257e+00, vt0 =  5.591e-01, rms_log_error =  3.118e-02 },
  { corner = "tt", temp_c =  80, l_um =    5, is_per_square =  1.985e-07, n =  1.281e+00, vt0 =  5.050e-01, rms_log_error =  2.870e-02 },
  { corner = "tt", temp_c = -20, l_um =   10, is_per_square =  1.157e-07, n =  1.261e+00, vt0 =  5.987e-01, rms_log_error =  4.204e-02 },
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  1.518e-07, n =  1.275e+00, vt0 =        nan, rms_log_error =  3.690e-02 },
  { corner = "tt", temp_c =  80, l_um =   10, is_per_square =  1.880e-07, n =  1.296e+00, vt0 =  5.024e-01, rms_log_error =  3.175e-02 },
  { corner = "ss", temp_c = -20, l_um = 0.45, is_per_square =  2.260e-07, n =  1.200e+00, vt0 =  6.968e-01, rms_log_error =  6.192e-02 },
  { corner = "ss", temp_c =  27, l_um = 0.45, is_per_square =  2.445e-07, n =  1.212e+00, vt0 =  6.660e-01, rms_log_error =  5.383e-02 },
  { corner = "ss", temp_c =  80, l_um = 0.45, is_per_square =  2.738e-07, n =  1.246e+00, vt0 =  6.269e-01, rms_log_error =  5.240e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.6, is_per_square =  2.008e-07, n =  1.155e+00, vt0 =  6.968e-01, rms_log_error =  5.414e-02 },
  { corner = "ss", temp_c =  27, l_um =  0.6, is_per_square =  2.194e-07, n =  1.180e+00, vt0 =  6.637e-01, rms_log_error =  4.919e-02 },
  { corner = "ss", temp_c =  80, l_um =  0.6, is_per_square =  2.420e-07, n =  1.215e+00, vt0 =  6.201e-01, rms_log_error =  4.736e-02 },
  { corner = "ss", temp_c = -20, l_um =    1, is_per_square =  1.914e-07, n =  1.167e+00, vt0 =  6.735e-01, rms_log_error =  5.144e-02 },
  { corner = "ss", temp_c =  27, l_um =    1, is_per_square =  2.060e-07, n =  1.191e+00, vt0 =  6.356e-01, rms_log_error =  4.479e-02 },
  { corner = "ss", temp_c =  80, l_um =    1, is_per_square =  2.241e-07, n =  1.223e+00, vt0 =  5.863e-01, rms_log_error =  4.135e-02 },
  { corner = "ss", temp_c = -20, l_um =    2, is_per_square =  1.847e-07, n =  1.194e+00, vt0 =  6.482e-01, rms_log_error =  4.272e-02 },
  { corner = "ss", temp_c =  27, l_um =    2, is_per_square =  1.980e-07, n =  1.214e+00, vt0 =  6.068e-01, rms_log_error =  3.658e-02 },
  { corner = "ss", temp_c =  80, l_um =    2, is_per_square =  2.172e-07, n =  1.248e+00, vt0 =  5.544e-01, rms_log_error =  3.551e-02 },
  { corner = "ss", temp_c = -20, l_um =    5, is_per_square =  1.251e-07, n =  1.247e+00, vt0 =  6.437e-01, rms_log_error =  3.452e-02 },
  { corner = "ss", temp_c =  27, l_um =    5, is_per_square =  1.579e-07, n =  1.264e+00, vt0 =  6.014e-01, rms_log_error =  3.097e-02 },
  { corner = "ss", temp_c =  80, l_um =    5, is_per_square =  1.897e-07, n =  1.288e+00, vt0 =  5.464e-01, rms_log_error =  2.844e-02 },
  { corner = "ss", temp_c = -20, l_um =   10, is_per_square =  1.102e-07, n =  1.267e+00, vt0 =  6.414e-01, rms_log_error =  4.169e-02 },
  { corner = "ss", temp_c =  27, l_um =   10, is_per_square =  1.450e-07, n =  1.282e+00, vt0 =  5.990e-01, rms_log_error =  3.643e-02 },
  { corner = "ss", temp_c =  80, l_um =   10, is_per_square =  1.790e-07, n =  1.302e+00, vt0 =  5.435e-01, rms_log_error =  3.100e-02 },
  { corner = "ff", temp_c = -20, l_um = 0.45, is_per_square =  2.564e-07, n =  1.211e+00, vt0 =  5.489e-01, rms_log_error =  5.661e-02 },
  { corner = "ff", temp_c =  27, l_um = 0.45, is_per_square =  2.833e-07, n =  1.234e+00, vt0 =  5.193e-01, rms_log_error =  5.229e-02 },
  { corner = "ff", temp_c =  80, l_um = 0.45, is_per_square =  3.153e-07, n =  1.272e+00, vt0 =  4.794e-01, rms_log_error =  4.972e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.6, is_per_square =  2.208e-07, n =  1.150e+00, vt0 =  5.834e-01, rms_log_error =  5.037e-02 },
  { corner = "ff", temp_c =  27, l_um =  0.6, is_per_square =  2.419e-07, n =  1.178e+00, vt0 =  5.510e-01, rms_log_error =  4.608e-02 },
  { corner = "ff", temp_c =  80, l_um =  0.6, is_per_square =  2.691e-07, n =  1.218e+00, vt0 =  5.084e-01, rms_log_error =  4.491e-02 },
  { corner = "ff", temp_c = -20, l_um =    1, is_per_square =  2.073e-07, n =  1.155e+00, vt0 =  5.794e-01, rms_log_error =  4.977e-02 },
  { corner = "ff", temp_c =  27, l_um =    1, is_per_square =  2.245e-07, n =  1.181e+00, vt0 =  5.427e-01, rms_log_error =  4.352e-02 },
  { corner = "ff", temp_c =  80, l_um =    1, is_per_square =  2.460e-07, n =  1.216e+00, vt0 =  4.949e-01, rms_log_error =  4.042e-02 },
  { corner = "ff", temp_c = -20, l_um =    2, is_per_square =  1.977e-07, n =  1.176e+00, vt0 =  5.586e-01, rms_log_error =  3.994e-02 },
  { corner = "ff", temp_c =  27, l_um =    2, is_per_square =  2.167e-07, n =  1.204e+00, vt0 =  5.194e-01, rms_log_error =  3.725e-02 },
  { corner = "ff", temp_c =  80, l_um =    2, is_per_square =  2.390e-07, n =  1.240e+00, vt0 =  4.687e-01, rms_log_error =  3.639e-02 },
  { corner = "ff", temp_c = -20, l_um =    5, is_per_square =  1.373e-07, n =  1.232e+00, vt0 =  5.558e-01, rms_log_error =  3.571e-02 },
  { corner = "ff", temp_c =  27, l_um =    5, is_per_square =  1.735e-07, n =  1.250e+00, vt0 =  5.148e-01, rms_log_error =  3.180e-02 },
  { corner = "ff", temp_c =  80, l_um =    5, is_per_square =  2.083e-07, n =  1.275e+00, vt0 =  4.613e-01, rms_log_error =  2.886e-02 },
  { corner = "ff", temp_c = -20, l_um =   10, is_per_square =  1.222e-07, n =  1.255e+00, vt0 =  5.540e-01, rms_log_error =  4.381e-02 },
  { corner = "ff", temp_c =  27, l_um =   10, is_per_square =  1.601e-07, n =  1.269e+00, vt0 =  5.128e-01, rms_log_error =  3.756e-02 },
  { corner = "ff", temp_c =  80, l_um =   10, is_per_square =  1.986e-07, n =  1.292e+00, vt0 =  4.591e-01, rms_log_error =  3.256e-02 },
  { corner = "sf", temp_c = -20, l_um = 0.45, is_per_square =  2.342e-07, n =  1.204e+00, vt0 =  6.600e-01, rms_log_error =  6.131e-02 },
  { corner = "sf", temp_c =  27, l_um = 0.45, is_per_square =  2.545e-07, n =  1.218e+00, vt0 =  6.296e-01, rms_log_error =  5.294e-02 },
  { corner = "sf", temp_c =  80, l_um = 0.45, is_per_square =  2.844e-07, n =  1.253e+00, vt0 =  5.903e-01, rms_log_error =  5.212e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.6, is_per_square =  2.070e-07, n =  1.156e+00, vt0 =  6.690e-01, rms_log_error =  5.398e-02 },
  { corner = "sf", temp_c =  27, l_um =  0.6, is_per_square =  2.262e-07, n =  1.182e+00, vt0 =  6.361e-01, rms_log_error =  4.905e-02 },
  { corner = "sf", temp_c =  80, l_um =  0.6, is_per_square =  2.491e-07, n =  1.217e+00, vt0 =  5.926e-01, rms_log_error =  4.735e-02 },
  { corner = "sf", temp_c = -20, l_um =    1, is_per_square =  1.947e-07, n =  1.163e+00, vt0 =  6.503e-01, rms_log_error =  5.033e-02 },
  { corner = "sf", temp_c =  27, l_um =    1, is_per_square =  2.099e-07, n =  1.187e+00, vt0 =  6.127e-01, rms_log_error =  4.390e-02 },
  { corner = "sf", temp_c =  80, l_um =    1, is_per_square =  2.315e-07, n =  1.225e+00, vt0 =  5.645e-01, rms_log_error =  4.302e-02 },
  { corner = "sf", temp_c = -20, l_um =    2, is_per_square =  1.879e-07, n =  1.190e+00, vt0 =  6.264e-01, rms_log_error =  4.213e-02 },
  { corner = "sf", temp_c =  27, l_um =    2, is_per_square =  2.046e-07, n =  1.216e+00, vt0 =  5.860e-01, rms_log_error =  3.883e-02 },
  { corner = "sf", temp_c =  80, l_um =    2, is_per_square =  2.218e-07, n =  1.245e+00, vt0 =  5.333e-01, rms_log_error =  3.523e-02 },
  { corner = "sf", temp_c = -20, l_um =    5, is_per_square =  1.281e-07, n =  1.243e+00, vt0 =  6.222e-01, rms_log_error =  3.493e-02 },
  { corner = "sf", temp_c =  27, l_um =    5, is_per_square =  1.617e-07, n =  1.261e+00, vt0 =  5.803e-01, rms_log_error =  3.124e-02 },
  { corner = "sf", temp_c =  80, l_um =    5, is_per_square =  1.938e-07, n =  1.285e+00, vt0 =  5.256e-01, rms_log_error =  2.851e-02 },
  { corner = "sf", temp_c = -20, l_um =   10, is_per_square =  1.130e-07, n =  1.264e+00, vt0 =  6.201e-01, rms_log_error =  4.243e-02 },
  { corner = "sf", temp_c =  27, l_um =   10, is_per_square =  1.480e-07, n =  1.278e+00, vt0 =  5.778e-01, rms_log_error =  3.637e-02 },
  { corner = "sf", temp_c =  80, l_um =   10, is_per_square =  1.834e-07, n =  1.299e+00, vt0 =  5.229e-01, rms_log_error =  3.138e-02 },
  { corner = "fs", temp_c = -20, l_um = 0.45, is_per_square =  2.469e-07, n =  1.205e+00, vt0 =  5.856e-01, rms_log_error =  5.698e-02 },
  { corner = "fs", temp_c =  27, l_um = 0.45, is_per_square =  2.729e-07, n =  1.228e+00, vt0 =  5.560e-01, rms_log_error =  5.245e-02 },
  { corner = "fs", temp_c =  80, l_um = 0.45, is_per_square =  3.033e-07, n =  1.263e+00, vt0 =  5.162e-01, rms_log_error =  4.934e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.6, is_per_square =  2.194e-07, n =  1.158e+00, vt0 =  6.127e-01, rms_log_error =  5.389e-02 },
  { corner = "fs", temp_c =  27, l_um =  0.6, is_per_square =  2.391e-07, n =  1.184e+00, vt0 =  5.801e-01, rms_log_error =  4.901e-02 },
  { corner = "fs", temp_c =  80, l_um =  0.6, is_per_square =  2.611e-07, n =  1.215e+00, vt0 =  5.364e-01, rms_log_error =  4.479e-02 },
  { corner = "fs", temp_c = -20, l_um =    1, is_per_square =  2.047e-07, n =  1.161e+00, vt0 =  6.036e-01, rms_log_error =  5.130e-02 },
  { corner = "fs", temp_c =  27, l_um =    1, is_per_square =  2.209e-07, n =  1.186e+00, vt0 =  5.666e-01, rms_log_error =  4.475e-02 },
  { corner = "fs", temp_c =  80, l_um =    1, is_per_square =  2.410e-07, n =  1.219e+00, vt0 =  5.184e-01, rms_log_error =  4.129e-02 },
  { corner = "fs", temp_c = -20, l_um =    2, is_per_square =  1.945e-07, n =  1.181e+00, vt0 =  5.816e-01, rms_log_error =  4.088e-02 },
  { corner = "fs", temp_c =  27, l_um =    2, is_per_square =  2.127e-07, n =  1.209e+00, vt0 =  5.419e-01, rms_log_error =  3.794e-02 },
  { corner = "fs", temp_c =  80, l_um =    2, is_per_square =  2.313e-07, n =  1.238e+00, vt0 =  4.901e-01, rms_log_error =  3.461e-02 },
  { corner = "fs", temp_c = -20, l_um =    5, is_per_square =  1.339e-07, n =  1.236e+00, vt0 =  5.782e-01, rms_log_error =  3.520e-02 },
  { corner = "fs", temp_c =  27, l_um =    5, is_per_square =  1.692e-07, n =  1.254e+00, vt0 =  5.369e-01, rms_log_error =  3.148e-02 },
  { corner = "fs", temp_c =  80, l_um =    5, is_per_square =  2.035e-07, n =  1.278e+00, vt0 =  4.831e-01, rms_log_error =  2.885e-02 },
  { corner = "fs", temp_c = -20, l_um =   10, is_per_square =  1.189e-07, n =  1.258e+00, vt0 =  5.763e-01, rms_log_error =  4.292e-02 },
  { corner = "fs", temp_c =  27, l_um =   10, is_per_square =  1.565e-07, n =  1.273e+00, vt0 =  5.350e-01, rms_log_error =  3.755e-02 },
  { corner = "fs", temp_c =  80, l_um =   10, is_per_square =  1.935e-07, n =  1.295e+00, vt0 =  4.808e-01, rms_log_error =  3.216e-02 },
]

temperature = [
  { corner = "tt", l_um = 0.45, dvt0_dt = -6.967e-04, mobility_m =  1.529e+00 },
  { corner = "tt", l_um =  0.6, dvt0_dt = -7.693e-04, mobility_m =  1.626e+00 },
  { corner = "tt", l_um =    1, dvt0_dt = -8.509e-04, mobility_m =  1.622e+00 },
  { corner = "tt", l_um =    2, dvt0_dt = -9.238e-04, mobility_m =  1.629e+00 },
  { corner = "tt", l_um =    5, dvt0_dt = -9.606e-04, mobility_m =  8.546e-01 },
  { corner = "tt", l_um =   10, dvt0_dt = -9.648e-04, mobility_m =  6.227e-01 },
  { corner = "ss", l_um = 0.45, dvt0_dt = -6.994e-04, mobility_m =  1.537e+00 },
  { corner = "ss", l_um =  0.6, dvt0_dt = -7.682e-04, mobility_m =  1.592e+00 },
  { corner = "ss", l_um =    1, dvt0_dt = -8.733e-04, mobility_m =  1.668e+00 },
  { corner = "ss", l_um =    2, dvt0_dt = -9.395e-04, mobility_m =  1.646e+00 },
  { corner = "ss", l_um =    5, dvt0_dt = -9.739e-04, mobility_m =  8.480e-01 },
  { corner = "ss", l_um =   10, dvt0_dt = -9.802e-04, mobility_m =  6.250e-01 },
  { corner = "ff", l_um = 0.45, dvt0_dt = -6.958e-04, mobility_m =  1.528e+00 },
  { corner = "ff", l_um =  0.6, dvt0_dt = -7.512e-04, mobility_m =  1.577e+00 },
  { corner = "ff", l_um =    1, dvt0_dt = -8.454e-04, mobility_m =  1.640e+00 },
  { corner = "ff", l_um =    2, dvt0_dt = -9.009e-04, mobility_m =  1.588e+00 },
  { corner = "ff", l_um =    5, dvt0_dt = -9.460e-04, mobility_m =  8.498e-01 },
  { corner = "ff", l_um =   10, dvt0_dt = -9.496e-04, mobility_m =  6.262e-01 },
  { corner = "sf", l_um = 0.45, dvt0_dt = -6.976e-04, mobility_m =  1.536e+00 },
  { corner = "sf", l_um =  0.6, dvt0_dt = -7.651e-04, mobility_m =  1.598e+00 },
  { corner = "sf", l_um =    1, dvt0_dt = -8.586e-04, mobility_m =  1.637e+00 },
  { corner = "sf", l_um =    2, dvt0_dt = -9.320e-04, mobility_m =  1.638e+00 },
  { corner = "sf", l_um =    5, dvt0_dt = -9.679e-04, mobility_m =  8.533e-01 },
  { corner = "sf", l_um =   10, dvt0_dt = -9.730e-04, mobility_m =  6.280e-01 },
  { corner = "fs", l_um = 0.45, dvt0_dt = -6.951e-04, mobility_m =  1.523e+00 },
  { corner = "fs", l_um =  0.6, dvt0_dt = -7.648e-04, mobility_m =  1.623e+00 },
  { corner = "fs", l_um =    1, dvt0_dt = -8.534e-04, mobility_m =  1.656e+00 },
  { corner = "fs", l_um =    2, dvt0_dt = -9.163e-04, mobility_m =  1.621e+00 },
  { corner = "fs", l_um =    5, dvt0_dt = -9.516e-04, mobility_m =  8.436e-01 },
  { corner = "fs", l_um =   10, dvt0_dt = -9.565e-04, mobility_m =  6.224e-01 },
]

flicker = [
  { l_um =    2, density_a = 1e-08, k_v2um2 =  4.813e-10, af =  1.000e+00 },
  { l_um =    2, density_a = 1e-07, k_v2um2 =  4.361e-10, af =  1.000e+00 },
  { l_um =    2, density_a = 1e-06, k_v2um2 =  5.122e-10, af =  1.000e+00 },
  { l_um =   10, density_a = 1e-08, k_v2um2 =  5.029e-10, af =  1.000e+00 },
  { l_um =   10, density_a = 1e-07, k_v2um2 =  4.909e-10, af =  1.000e+00 },
  { l_um =   10, density_a = 1e-06, k_v2um2 =  5.371e-10, af =  1.000e+00 },
]

[sg13_hv_pmos]
w_um  = 1
vds_v = 1

fit = [
  { corner = "tt", temp_c = -20, l_um =  0.4, is_per_square =  6.388e-08, n =  1.368e+00, vt0 =  6.066e-01, rms_log_error =  2.393e-02 },
  { corner = "tt", temp_c =  27, l_um =  0.4, is_per_square =  8.314e-08, n =  1.387e+00, vt0 =  5.643e-01, rms_log_error =  2.213e-02 },
  { corner = "tt", temp_c =  80, l_um =  0.4, is_per_square =  1.039e-07, n =  1.409e+00, vt0 =  5.081e-01, rms_log_error =  2.126e-02 },
  { corner = "tt", temp_c = -20, l_um =  0.6, is_per_square =  6.650e-08, n =  1.394e+00, vt0 =  6.447e-01, rms_log_error =  2.203e-02 },
  { corner = "tt", temp_c =  27, l_um =  0.6, is_per_square =  8.275e-08, n =  1.414e+00, vt0 =  5.977e-01, rms_log_error =  2.257e-02 },
  { corner = "tt", temp_c =  80, l_um =  0.6, is_per_square =  1.002e-07, n =  1.442e+00, vt0 =  5.368e-01, rms_log_error =  2.455e-02 },
  { corner = "tt", temp_c = -20, l_um =    1, is_per_square =  6.669e-08, n =  1.402e+00, vt0 =  6.667e-01, rms_log_error =  2.292e-02 },
  { corner = "tt", temp_c =  27, l_um =    1, is_per_square =  8.056e-08, n =  1.423e+00, vt0 =  6.172e-01, rms_log_error =  2.382e-02 },
  { corner = "tt", temp_c =  80, l_um =    1, is_per_square =  9.618e-08, n =  1.456e+00, vt0 =  5.542e-01, rms_log_error =  2.721e-02 },
  { corner = "tt", temp_c = -20, l_um =    2, is_per_square =  6.418e-08, n =  1.404e+00, vt0 =  6.797e-01, rms_log_error =  2.392e-02 },
  { corner = "tt", temp_c =  27, l_um =    2, is_per_square =  7.659e-08, n =  1.425e+00, vt0 =  6.287e-01, rms_log_error =  2.460e-02 },
  { corner = "tt", temp_c =  80, l_um =    2, is_per_square =  9.078e-08, n =  1.460e+00, vt0 =  5.644e-01, rms_log_error =  2.751e-02 },
  { corner = "tt", temp_c = -20, l_um =    5, is_per_square =  6.112e-08, n =  1.402e+00, vt0 =  6.854e-01, rms_log_error =  2.319e-02 },
  { corner = "tt", temp_c =  27, l_um =    5, is_per_square =  7.293e-08, n =  1.424e+00, vt0 =  6.338e-01, rms_log_error =  2.359e-02 },
  { corner = "tt", temp_c =  80, l_um =    5, is_per_square =  8.650e-08, n =  1.459e+00, vt0 =  5.687e-01, rms_log_error =  2.646e-02 },
  { corner = "tt", temp_c = -20, l_um =   10, is_per_square =  6.010e-08, n =  1.403e+00, vt0 =  6.870e-01, rms_log_error =  2.346e-02 },
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  7.176e-08, n =  1.424e+00, vt0 =  6.352e-01, rms_log_error =  2.377e-02 },
  { corner = "tt", temp_c =  80, l_um =   10, is_per_square =  8.524e-08, n =  1.459e+00, vt0 =  5.700e-01, rms_log_error =  2.677e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.4, is_per_square =  6.082e-08, n =  1.376e+00, vt0 =  6.784e-01, rms_log_error =  2.299e-02 },
  { corner = "ss", temp_c =  27, l_um =  0.4, is_per_square =  7.898e-08, n =  1.393e+00, vt0 =  6.353e-01, rms_log_error =  2.149e-02 },
  { corner = "ss", temp_c =  80, l_um =  0.4, is_per_square =  9.835e-08, n =  1.414e+00, vt0 =  5.781e-01, rms_log_error =  2.112e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.6, is_per_square =  6.377e-08, n =  1.404e+00, vt0 =  7.043e-01, rms_log_error =  2.156e-02 },
  { corner = "ss", temp_c =  27, l_um =  0.6, is_per_square =  7.927e-08, n =  1.423e+00, vt0 =  6.564e-01, rms_log_error =  2.198e-02 },
  { corner = "ss", temp_c =  80, l_um =  0.6, is_per_square =  9.573e-08, n =  1.450e+00, vt0 =  5.943e-01, rms_log_error =  2.407e-02 },
  { corner = "ss", temp_c = -20, l_um =    1, is_per_square =  6.455e-08, n =  1.415e+00, vt0 =  7.207e-01, rms_log_error =  2.328e-02 },
  { corner = "ss", temp_c =  27, l_um =    1, is_per_square =  7.787e-08, n =  1.435e+00, vt0 =  6.701e-01, rms_log_error =  2.397e-02 },
  { corner = "ss", temp_c =  80, l_um =    1, is_per_square =  9.280e-08, n =  1.468e+00, vt0 =  6.060e-01, rms_log_error =  2.726e-02 },
  { corner = "ss", temp_c = -20, l_um =    2, is_per_square =  6.210e-08, n =  1.417e+00, vt0 =  7.308e-01, rms_log_error =  2.382e-02 },
  { corner = "ss", temp_c =  27, l_um =    2, is_per_square =  7.407e-08, n =  1.438e+00, vt0 =  6.788e-01, rms_log_error =  2.416e-02 },
  { corner = "ss", temp_c =  80, l_um =    2, is_per_square =  8.768e-08, n =  1.472e+00, vt0 =  6.132e-01, rms_log_error =  2.690e-02 },
  { corner = "ss", temp_c = -20, l_um =    5, is_per_square =  5.916e-08, n =  1.415e+00, vt0 =  7.352e-01, rms_log_error =  2.274e-02 },
  { corner = "ss", temp_c =  27, l_um =    5, is_per_square =  7.114e-08, n =  1.440e+00, vt0 =  6.831e-01, rms_log_error =  2.479e-02 },
  { corner = "ss", temp_c =  80, l_um =    5, is_per_square =  8.427e-08, n =  1.474e+00, vt0 =  6.169e-01, rms_log_error =  2.723e-02 },
  { corner = "ss", temp_c = -20, l_um =   10, is_per_square =  5.817e-08, n =  1.415e+00, vt0 =  7.364e-01, rms_log_error =  2.295e-02 },
  { corner = "ss", temp_c =  27, l_um =   10, is_per_square =  6.999e-08, n =  1.440e+00, vt0 =  6.842e-01, rms_log_error =  2.489e-02 },
  { corner = "ss", temp_c =  80, l_um =   10, is_per_square =  8.306e-08, n =  1.475e+00, vt0 =  6.178e-01, rms_log_error =  2.748e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.4, is_per_square =  6.742e-08, n =  1.364e+00, vt0 =  5.343e-01, rms_log_error =  2.538e-02 },
  { corner = "ff", temp_c =  27, l_um =  0.4, is_per_square =  8.749e-08, n =  1.381e+00, vt0 =  4.925e-01, rms_log_error =  2.288e-02 },
  { corner = "ff", temp_c =  80, l_um =  0.4, is_per_square =  1.098e-07, n =  1.404e+00, vt0 =  4.374e-01, rms_log_error =  2.153e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.6, is_per_square =  6.917e-08, n =  1.384e+00, vt0 =  5.848e-01, rms_log_error =  2.251e-02 },
  { corner = "ff", temp_c =  27, l_um =  0.6, is_per_square =  8.630e-08, n =  1.405e+00, vt0 =  5.388e-01, rms_log_error =  2.304e-02 },
  { corner = "ff", temp_c =  80, l_um =  0.6, is_per_square =  1.047e-07, n =  1.434e+00, vt0 =  4.791e-01, rms_log_error =  2.505e-02 },
  { corner = "ff", temp_c = -20, l_um =    1, is_per_square =  6.871e-08, n =  1.388e+00, vt0 =  6.128e-01, rms_log_error =  2.258e-02 },
  { corner = "ff", temp_c =  27, l_um =    1, is_per_square =  8.317e-08, n =  1.410e+00, vt0 =  5.642e-01, rms_log_error =  2.368e-02 },
  { corner = "ff", temp_c =  80, l_um =    1, is_per_square =  9.869e-08, n =  1.440e+00, vt0 =  5.018e-01, rms_log_error =  2.564e-02 },
  { corner = "ff", temp_c = -20, l_um =    2, is_per_square =  6.545e-08, n =  1.387e+00, vt0 =  6.283e-01, rms_log_error =  2.223e-02 },
  { corner = "ff", temp_c =  27, l_um =    2, is_per_square =  7.898e-08, n =  1.413e+00, vt0 =  5.788e-01, rms_log_error =  2.510e-02 },
  { corner = "ff", temp_c =  80, l_um =    2, is_per_square =  9.300e-08, n =  1.444e+00, vt0 =  5.150e-01, rms_log_error =  2.650e-02 },
  { corner = "ff", temp_c = -20, l_um =    5, is_per_square =  6.296e-08, n =  1.390e+00, vt0 =  6.358e-01, rms_log_error =  2.359e-02 },
  { corner = "ff", temp_c =  27, l_um =    5, is_per_square =  7.517e-08, n =  1.411e+00, vt0 =  5.851e-01, rms_log_error =  2.432e-02 },
  { corner = "ff", temp_c =  80, l_um =    5, is_per_square =  8.930e-08, n =  1.447e+00, vt0 =  5.213e-01, rms_log_error =  2.741e-02 },
  { corner = "ff", temp_c = -20, l_um =   10, is_per_square =  6.191e-08, n =  1.390e+00, vt0 =  6.378e-01, rms_log_error =  2.393e-02 },
  { corner = "ff", temp_c =  27, l_um =   10, is_per_square =  7.395e-08, n =  1.412e+00, vt0 =  5.870e-01, rms_log_error =  2.456e-02 },
  { corner = "ff", temp_c =  80, l_um =   10, is_per_square =  8.726e-08, n =  1.444e+00, vt0 =  5.223e-01, rms_log_error =  2.601e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.4, is_per_square =  6.562e-08, n =  1.366e+00, vt0 =  5.703e-01, rms_log_error =  2.467e-02 },
  { corner = "sf", temp_c =  27, l_um =  0.4, is_per_square =  8.501e-08, n =  1.382e+00, vt0 =  5.281e-01, rms_log_error =  2.204e-02 },
  { corner = "sf", temp_c =  80, l_um =  0.4, is_per_square =  1.071e-07, n =  1.408e+00, vt0 =  4.729e-01, rms_log_error =  2.207e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.6, is_per_square =  6.785e-08, n =  1.389e+00, vt0 =  6.147e-01, rms_log_error =  2.225e-02 },
  { corner = "sf", temp_c =  27, l_um =  0.6, is_per_square =  8.449e-08, n =  1.409e+00, vt0 =  5.681e-01, rms_log_error =  2.279e-02 },
  { corner = "sf", temp_c =  80, l_um =  0.6, is_per_square =  1.024e-07, n =  1.438e+00, vt0 =  5.079e-01, rms_log_error =  2.477e-02 },
  { corner = "sf", temp_c = -20, l_um =    1, is_per_square =  6.736e-08, n =  1.393e+00, vt0 =  6.394e-01, rms_log_error =  2.181e-02 },
  { corner = "sf", temp_c =  27, l_um =    1, is_per_square =  8.220e-08, n =  1.418e+00, vt0 =  5.909e-01, rms_log_error =  2.464e-02 },
  { corner = "sf", temp_c =  80, l_um =    1, is_per_square =  9.742e-08, n =  1.448e+00, vt0 =  5.279e-01, rms_log_error =  2.646e-02 },
  { corner = "sf", temp_c = -20, l_um =    2, is_per_square =  6.480e-08, n =  1.396e+00, vt0 =  6.539e-01, rms_log_error =  2.306e-02 },
  { corner = "sf", temp_c =  27, l_um =    2, is_per_square =  7.742e-08, n =  1.417e+00, vt0 =  6.034e-01, rms_log_error =  2.392e-02 },
  { corner = "sf", temp_c =  80, l_um =    2, is_per_square =  9.187e-08, n =  1.452e+00, vt0 =  5.396e-01, rms_log_error =  2.699e-02 },
  { corner = "sf", temp_c = -20, l_um =    5, is_per_square =  6.170e-08, n =  1.394e+00, vt0 =  6.603e-01, rms_log_error =  2.247e-02 },
  { corner = "sf", temp_c =  27, l_um =    5, is_per_square =  7.435e-08, n =  1.420e+00, vt0 =  6.097e-01, rms_log_error =  2.483e-02 },
  { corner = "sf", temp_c =  80, l_um =    5, is_per_square =  8.750e-08, n =  1.451e+00, vt0 =  5.446e-01, rms_log_error =  2.609e-02 },
  { corner = "sf", temp_c = -20, l_um =   10, is_per_square =  6.071e-08, n =  1.394e+00, vt0 =  6.621e-01, rms_log_error =  2.269e-02 },
  { corner = "sf", temp_c =  27, l_um =   10, is_per_square =  7.315e-08, n =  1.420e+00, vt0 =  6.113e-01, rms_log_error =  2.504e-02 },
  { corner = "sf", temp_c =  80, l_um =   10, is_per_square =  8.622e-08, n =  1.451e+00, vt0 =  5.461e-01, rms_log_error =  2.643e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.4, is_per_square =  6.258e-08, n =  1.374e+00, vt0 =  6.426e-01, rms_log_error =  2.386e-02 },
  { corner = "fs", temp_c =  27, l_um =  0.4, is_per_square =  8.072e-08, n =  1.389e+00, vt0 =  5.995e-01, rms_log_error =  2.128e-02 },
  { corner = "fs", temp_c =  80, l_um =  0.4, is_per_square =  1.014e-07, n =  1.413e+00, vt0 =  5.433e-01, rms_log_error =  2.181e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.6, is_per_square =  6.511e-08, n =  1.399e+00, vt0 =  6.744e-01, rms_log_error =  2.179e-02 },
  { corner = "fs", temp_c =  27, l_um =  0.6, is_per_square =  8.099e-08, n =  1.419e+00, vt0 =  6.270e-01, rms_log_error =  2.221e-02 },
  { corner = "fs", temp_c =  80, l_um =  0.6, is_per_square =  9.792e-08, n =  1.446e+00, vt0 =  5.655e-01, rms_log_error =  2.429e-02 },
  { corner = "fs", temp_c = -20, l_um =    1, is_per_square =  6.529e-08, n =  1.406e+00, vt0 =  6.934e-01, rms_log_error =  2.215e-02 },
  { corner = "fs", temp_c =  27, l_um =    1, is_per_square =  7.954e-08, n =  1.431e+00, vt0 =  6.439e-01, rms_log_error =  2.479e-02 },
  { corner = "fs", temp_c =  80, l_um =    1, is_per_square =  9.409e-08, n =  1.460e+00, vt0 =  5.797e-01, rms_log_error =  2.638e-02 },
  { corner = "fs", temp_c = -20, l_um =    2, is_per_square =  6.280e-08, n =  1.408e+00, vt0 =  7.049e-01, rms_log_error =  2.294e-02 },
  { corner = "fs", temp_c =  27, l_um =    2, is_per_square =  7.564e-08, n =  1.434e+00, vt0 =  6.540e-01, rms_log_error =  2.528e-02 },
  { corner = "fs", temp_c =  80, l_um =    2, is_per_square =  8.884e-08, n =  1.464e+00, vt0 =  5.884e-01, rms_log_error =  2.636e-02 },
  { corner = "fs", temp_c = -20, l_um =    5, is_per_square =  6.041e-08, n =  1.411e+00, vt0 =  7.105e-01, rms_log_error =  2.390e-02 },
  { corner = "fs", temp_c =  27, l_um =    5, is_per_square =  7.201e-08, n =  1.432e+00, vt0 =  6.584e-01, rms_log_error =  2.424e-02 },
  { corner = "fs", temp_c =  80, l_um =    5, is_per_square =  8.536e-08, n =  1.467e+00, vt0 =  5.927e-01, rms_log_error =  2.683e-02 },
  { corner = "fs", temp_c = -20, l_um =   10, is_per_square =  5.883e-08, n =  1.407e+00, vt0 =  7.114e-01, rms_log_error =  2.227e-02 },
  { corner = "fs", temp_c =  27, l_um =   10, is_per_square =  7.087e-08, n =  1.432e+00, vt0 =  6.596e-01, rms_log_error =  2.427e-02 },
  { corner = "fs", temp_c =  80, l_um =   10, is_per_square =  8.413e-08, n =  1.467e+00, vt0 =  5.938e-01, rms_log_error =  2.711e-02 },
]

temperature = [
  { corner = "tt", l_um =  0.4, dvt0_dt = -9.861e-04, mobility_m =  6.265e-01 },
  { corner = "tt", l_um =  0.6, dvt0_dt = -1.080e-03, mobility_m =  8.694e-01 },
  { corner = "tt", l_um =    1, dvt0_dt = -1.127e-03, mobility_m =  1.015e+00 },
  { corner = "tt", l_um =    2, dvt0_dt = -1.155e-03, mobility_m =  1.075e+00 },
  { corner = "tt", l_um =    5, dvt0_dt = -1.168e-03, mobility_m =  1.075e+00 },
  { corner = "tt", l_um =   10, dvt0_dt = -1.172e-03, mobility_m =  1.069e+00 },
  { corner = "ss", l_um =  0.4, dvt0_dt = -1.005e-03, mobility_m =  6.380e-01 },
  { corner = "ss", l_um =  0.6, dvt0_dt = -1.102e-03, mobility_m =  8.760e-01 },
  { corner = "ss", l_um =    1, dvt0_dt = -1.149e-03, mobility_m =  1.020e+00 },
  { corner = "ss", l_um =    2, dvt0_dt = -1.177e-03, mobility_m =  1.077e+00 },
  { corner = "ss", l_um =    5, dvt0_dt = -1.184e-03, mobility_m =  1.061e+00 },
  { corner = "ss", l_um =   10, dvt0_dt = -1.188e-03, mobility_m =  1.054e+00 },
  { corner = "ff", l_um =  0.4, dvt0_dt = -9.699e-04, mobility_m =  6.224e-01 },
  { corner = "ff", l_um =  0.6, dvt0_dt = -1.059e-03, mobility_m =  8.592e-01 },
  { corner = "ff", l_um =    1, dvt0_dt = -1.111e-03, mobility_m =  1.023e+00 },
  { corner = "ff", l_um =    2, dvt0_dt = -1.134e-03, mobility_m =  1.066e+00 },
  { corner = "ff", l_um =    5, dvt0_dt = -1.146e-03, mobility_m =  1.071e+00 },
  { corner = "ff", l_um =   10, dvt0_dt = -1.156e-03, mobility_m =  1.082e+00 },
  { corner = "sf", l_um =  0.4, dvt0_dt = -9.755e-04, mobility_m =  6.179e-01 },
  { corner = "sf", l_um =  0.6, dvt0_dt = -1.070e-03, mobility_m =  8.656e-01 },
  { corner = "sf", l_um =    1, dvt0_dt = -1.117e-03, mobility_m =  1.009e+00 },
  { corner = "sf", l_um =    2, dvt0_dt = -1.144e-03, mobility_m =  1.070e+00 },
  { corner = "sf", l_um =    5, dvt0_dt = -1.158e-03, mobility_m =  1.071e+00 },
  { corner = "sf", l_um =   10, dvt0_dt = -1.162e-03, mobility_m =  1.067e+00 },
  { corner = "fs", l_um =  0.4, dvt0_dt = -9.948e-04, mobility_m =  6.345e-01 },
  { corner = "fs", l_um =  0.6, dvt0_dt = -1.091e-03, mobility_m =  8.725e-01 },
  { corner = "fs", l_um =    1, dvt0_dt = -1.139e-03, mobility_m =  1.016e+00 },
  { corner = "fs", l_um =    2, dvt0_dt = -1.166e-03, mobility_m =  1.074e+00 },
  { corner = "fs", l_um =    5, dvt0_dt = -1.179e-03, mobility_m =  1.078e+00 },
  { corner = "fs", l_um =   10, dvt0_dt = -1.177e-03, mobility_m =  1.052e+00 },
]

flicker = [
  { l_um =    2, density_a = 1e-08, k_v2um2 =  4.299e-10, af =  1.152e+00 },
  { l_um =    2, density_a = 1e-07, k_v2um2 =  5.343e-10, af =  1.152e+00 },
  { l_um =    2, density_a = 1e-06, k_v2um2 =  9.953e-10, af =  1.152e+00 },
  { l_um =   10, density_a = 1e-08, k_v2um2 =  4.022e-10, af =  1.153e+00 },
  { l_um =   10, density_a = 1e-07, k_v2um2 =  5.043e-10, af =  1.152e+00 },
  { l_um =   10, density_a = 1e-06, k_v2um2 =  9.484e-10, af =  1.152e+00 },
]

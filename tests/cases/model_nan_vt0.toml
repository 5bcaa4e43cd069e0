# copied from model/ekv_fit.toml of the strong-inversion law change (HEAD bfcfafc)
# ============================================================================
# model_nan_vt0.toml   model file with a vt0 that is not a number
# ============================================================================
# Only the nMOS fit row at tt, 27 C, L = 10 um is changed, to vt0 = nan.

[sg13_hv_nmos]
w_um  = 0.5
vds_v = 1

fit = [
  { corner = "tt", temp_c = -20, l_um = 0.45, is_per_square =  3.254e-07, n =  1.270e+00, vt0 =  6.415e-01, rms_log_error =  6.769e-02 },
  { corner = "tt", temp_c =  27, l_um = 0.45, is_per_square =  3.628e-07, n =  1.295e+00, vt0 =  6.163e-01, rms_log_error =  6.021e-02 },
  { corner = "tt", temp_c =  80, l_um = 0.45, is_per_square =  4.024e-07, n =  1.330e+00, vt0 =  5.814e-01, rms_log_error =  5.690e-02 },
  { corner = "tt", temp_c = -20, l_um =  0.6, is_per_square =  2.947e-07, n =  1.226e+00, vt0 =  6.601e-01, rms_log_error =  5.596e-02 },
  { corner = "tt", temp_c =  27, l_um =  0.6, is_per_square =  3.218e-07, n =  1.254e+00, vt0 =  6.314e-01, rms_log_error =  5.143e-02 },
  { corner = "tt", temp_c =  80, l_um =  0.6, is_per_square =  3.531e-07, n =  1.288e+00, vt0 =  5.926e-01, rms_log_error =  4.807e-02 },
  { corner = "tt", temp_c = -20, l_um =    1, is_per_square =  2.769e-07, n =  1.229e+00, vt0 =  6.466e-01, rms_log_error =  4.586e-02 },
  { corner = "tt", temp_c =  27, l_um =    1, is_per_square =  3.043e-07, n =  1.263e+00, vt0 =  6.143e-01, rms_log_error =  4.135e-02 },
  { corner = "tt", temp_c =  80, l_um =    1, is_per_square =  3.317e-07, n =  1.298e+00, vt0 =  5.709e-01, rms_log_error =  3.893e-02 },
  { corner = "tt", temp_c = -20, l_um =    2, is_per_square =  2.707e-07, n =  1.260e+00, vt0 =  6.250e-01, rms_log_error =  3.309e-02 },
  { corner = "tt", temp_c =  27, l_um =    2, is_per_square =  2.958e-07, n =  1.289e+00, vt0 =  5.894e-01, rms_log_error =  2.913e-02 },
  { corner = "tt", temp_c =  80, l_um =    2, is_per_square =  3.226e-07, n =  1.322e+00, vt0 =  5.425e-01, rms_log_error =  2.649e-02 },
  { corner = "tt", temp_c = -20, l_um =    5, is_per_square =  1.945e-07, n =  1.328e+00, vt0 =  6.244e-01, rms_log_error =  2.232e-02 },
  { corner = "tt", temp_c =  27, l_um =    5, is_per_square =  2.426e-07, n =  1.344e+00, vt0 =  5.868e-01, rms_log_error =  1.484e-02 },
  { corner = "tt", temp_c =  80, l_um =    5, is_per_square =  2.887e-07, n =  1.368e+00, vt0 =  5.375e-01, rms_log_error =  8.034e-03 },
  { corner = "tt", temp_c = -20, l_um =   10, is_per_square =  1.740e-07, n =  1.353e+00, vt0 =  6.232e-01, rms_log_error =  3.616e-02 },
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  2.265e-07, n =  1.368e+00, vt0 =        nan, rms_log_error =  2.708e-02 },
  { corner = "tt", temp_c =  80, l_um =   10, is_per_square =  2.767e-07, n =  1.387e+00, vt0 =  5.361e-01, rms_log_error =  1.771e-02 },
  { corner = "ss", temp_c = -20, l_um = 0.45, is_per_square =  3.053e-07, n =  1.267e+00, vt0 =  7.153e-01, rms_log_error =  7.339e-02 },
  { corner = "ss", temp_c =  27, l_um = 0.45, is_per_square =  3.397e-07, n =  1.289e+00, vt0 =  6.899e-01, rms_log_error =  6.531e-02 },
  { corner = "ss", temp_c =  80, l_um = 0.45, is_per_square =  3.762e-07, n =  1.320e+00, vt0 =  6.549e-01, rms_log_error =  6.055e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.6, is_per_square =  2.768e-07, n =  1.223e+00, vt0 =  7.155e-01, rms_log_error =  5.889e-02 },
  { corner = "ss", temp_c =  27, l_um =  0.6, is_per_square =  3.038e-07, n =  1.252e+00, vt0 =  6.866e-01, rms_log_error =  5.354e-02 },
  { corner = "ss", temp_c =  80, l_um =  0.6, is_per_square =  3.344e-07, n =  1.288e+00, vt0 =  6.477e-01, rms_log_error =  5.161e-02 },
  { corner = "ss", temp_c = -20, l_um =    1, is_per_square =  2.671e-07, n =  1.237e+00, vt0 =  6.930e-01, rms_log_error =  4.779e-02 },
  { corner = "ss", temp_c =  27, l_um =    1, is_per_square =  2.891e-07, n =  1.265e+00, vt0 =  6.595e-01, rms_log_error =  4.231e-02 },
  { corner = "ss", temp_c =  80, l_um =    1, is_per_square =  3.154e-07, n =  1.300e+00, vt0 =  6.154e-01, rms_log_error =  3.970e-02 },
  { corner = "ss", temp_c = -20, l_um =    2, is_per_square =  2.605e-07, n =  1.268e+00, vt0 =  6.686e-01, rms_log_error =  3.402e-02 },
  { corner = "ss", temp_c =  27, l_um =    2, is_per_square =  2.814e-07, n =  1.293e+00, vt0 =  6.318e-01, rms_log_error =  2.930e-02 },
  { corner = "ss", temp_c =  80, l_um =    2, is_per_square =  3.086e-07, n =  1.328e+00, vt0 =  5.846e-01, rms_log_error =  2.763e-02 },
  { corner = "ss", temp_c = -20, l_um =    5, is_per_square =  1.852e-07, n =  1.335e+00, vt0 =  6.672e-01, rms_log_error =  2.094e-02 },
  { corner = "ss", temp_c =  27, l_um =    5, is_per_square =  2.316e-07, n =  1.351e+00, vt0 =  6.291e-01, rms_log_error =  1.389e-02 },
  { corner = "ss", temp_c =  80, l_um =    5, is_per_square =  2.753e-07, n =  1.375e+00, vt0 =  5.790e-01, rms_log_error =  7.195e-03 },
  { corner = "ss", temp_c = -20, l_um =   10, is_per_square =  1.660e-07, n =  1.361e+00, vt0 =  6.662e-01, rms_log_error =  3.435e-02 },
  { corner = "ss", temp_c =  27, l_um =   10, is_per_square =  2.157e-07, n =  1.374e+00, vt0 =  6.280e-01, rms_log_error =  2.601e-02 },
  { corner = "ss", temp_c =  80, l_um =   10, is_per_square =  2.633e-07, n =  1.394e+00, vt0 =  5.774e-01, rms_log_error =  1.653e-02 },
  { corner = "ff", temp_c = -20, l_um = 0.45, is_per_square =  3.493e-07, n =  1.279e+00, vt0 =  5.679e-01, rms_log_error =  6.470e-02 },
  { corner = "ff", temp_c =  27, l_um = 0.45, is_per_square =  3.879e-07, n =  1.306e+00, vt0 =  5.426e-01, rms_log_error =  5.844e-02 },
  { corner = "ff", temp_c =  80, l_um = 0.45, is_per_square =  4.344e-07, n =  1.348e+00, vt0 =  5.081e-01, rms_log_error =  5.539e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.6, is_per_square =  3.099e-07, n =  1.225e+00, vt0 =  6.029e-01, rms_log_error =  5.490e-02 },
  { corner = "ff", temp_c =  27, l_um =  0.6, is_per_square =  3.369e-07, n =  1.250e+00, vt0 =  5.742e-01, rms_log_error =  4.854e-02 },
  { corner = "ff", temp_c =  80, l_um =  0.6, is_per_square =  3.740e-07, n =  1.292e+00, vt0 =  5.365e-01, rms_log_error =  4.674e-02 },
  { corner = "ff", temp_c = -20, l_um =    1, is_per_square =  2.904e-07, n =  1.226e+00, vt0 =  5.988e-01, rms_log_error =  4.534e-02 },
  { corner = "ff", temp_c =  27, l_um =    1, is_per_square =  3.163e-07, n =  1.255e+00, vt0 =  5.665e-01, rms_log_error =  3.960e-02 },
  { corner = "ff", temp_c =  80, l_um =    1, is_per_square =  3.466e-07, n =  1.293e+00, vt0 =  5.238e-01, rms_log_error =  3.706e-02 },
  { corner = "ff", temp_c = -20, l_um =    2, is_per_square =  2.810e-07, n =  1.251e+00, vt0 =  5.791e-01, rms_log_error =  3.198e-02 },
  { corner = "ff", temp_c =  27, l_um =    2, is_per_square =  3.083e-07, n =  1.282e+00, vt0 =  5.442e-01, rms_log_error =  2.796e-02 },
  { corner = "ff", temp_c =  80, l_um =    2, is_per_square =  3.375e-07, n =  1.316e+00, vt0 =  4.982e-01, rms_log_error =  2.518e-02 },
  { corner = "ff", temp_c = -20, l_um =    5, is_per_square =  2.047e-07, n =  1.322e+00, vt0 =  5.794e-01, rms_log_error =  2.347e-02 },
  { corner = "ff", temp_c =  27, l_um =    5, is_per_square =  2.552e-07, n =  1.338e+00, vt0 =  5.424e-01, rms_log_error =  1.596e-02 },
  { corner = "ff", temp_c =  80, l_um =    5, is_per_square =  3.038e-07, n =  1.362e+00, vt0 =  4.939e-01, rms_log_error =  9.066e-03 },
  { corner = "ff", temp_c = -20, l_um =   10, is_per_square =  1.838e-07, n =  1.348e+00, vt0 =  5.784e-01, rms_log_error =  3.745e-02 },
  { corner = "ff", temp_c =  27, l_um =   10, is_per_square =  2.381e-07, n =  1.360e+00, vt0 =  5.414e-01, rms_log_error =  2.839e-02 },
  { corner = "ff", temp_c =  80, l_um =   10, is_per_square =  2.919e-07, n =  1.381e+00, vt0 =  4.926e-01, rms_log_error =  1.899e-02 },
  { corner = "sf", temp_c = -20, l_um = 0.45, is_per_square =  3.189e-07, n =  1.273e+00, vt0 =  6.790e-01, rms_log_error =  7.031e-02 },
  { corner = "sf", temp_c =  27, l_um = 0.45, is_per_square =  3.478e-07, n =  1.288e+00, vt0 =  6.525e-01, rms_log_error =  6.288e-02 },
  { corner = "sf", temp_c =  80, l_um = 0.45, is_per_square =  3.910e-07, n =  1.327e+00, vt0 =  6.185e-01, rms_log_error =  5.910e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.6, is_per_square =  2.857e-07, n =  1.224e+00, vt0 =  6.878e-01, rms_log_error =  5.739e-02 },
  { corner = "sf", temp_c =  27, l_um =  0.6, is_per_square =  3.134e-07, n =  1.253e+00, vt0 =  6.591e-01, rms_log_error =  5.207e-02 },
  { corner = "sf", temp_c =  80, l_um =  0.6, is_per_square =  3.453e-07, n =  1.290e+00, vt0 =  6.205e-01, rms_log_error =  5.019e-02 },
  { corner = "sf", temp_c = -20, l_um =    1, is_per_square =  2.714e-07, n =  1.233e+00, vt0 =  6.696e-01, rms_log_error =  4.703e-02 },
  { corner = "sf", temp_c =  27, l_um =    1, is_per_square =  2.945e-07, n =  1.261e+00, vt0 =  6.364e-01, rms_log_error =  4.154e-02 },
  { corner = "sf", temp_c =  80, l_um =    1, is_per_square =  3.248e-07, n =  1.301e+00, vt0 =  5.934e-01, rms_log_error =  3.970e-02 },
  { corner = "sf", temp_c = -20, l_um =    2, is_per_square =  2.652e-07, n =  1.264e+00, vt0 =  6.467e-01, rms_log_error =  3.363e-02 },
  { corner = "sf", temp_c =  27, l_um =    2, is_per_square =  2.894e-07, n =  1.293e+00, vt0 =  6.108e-01, rms_log_error =  2.971e-02 },
  { corner = "sf", temp_c =  80, l_um =    2, is_per_square =  3.152e-07, n =  1.325e+00, vt0 =  5.634e-01, rms_log_error =  2.714e-02 },
  { corner = "sf", temp_c = -20, l_um =    5, is_per_square =  1.898e-07, n =  1.331e+00, vt0 =  6.457e-01, rms_log_error =  2.164e-02 },
  { corner = "sf", temp_c =  27, l_um =    5, is_per_square =  2.369e-07, n =  1.348e+00, vt0 =  6.079e-01, rms_log_error =  1.428e-02 },
  { corner = "sf", temp_c =  80, l_um =    5, is_per_square =  2.819e-07, n =  1.372e+00, vt0 =  5.582e-01, rms_log_error =  7.610e-03 },
  { corner = "sf", temp_c = -20, l_um =   10, is_per_square =  1.704e-07, n =  1.359e+00, vt0 =  6.448e-01, rms_log_error =  3.519e-02 },
  { corner = "sf", temp_c =  27, l_um =   10, is_per_square =  2.212e-07, n =  1.371e+00, vt0 =  6.070e-01, rms_log_error =  2.671e-02 },
  { corner = "sf", temp_c =  80, l_um =   10, is_per_square =  2.699e-07, n =  1.390e+00, vt0 =  5.567e-01, rms_log_error =  1.712e-02 },
  { corner = "fs", temp_c = -20, l_um = 0.45, is_per_square =  3.383e-07, n =  1.275e+00, vt0 =  6.048e-01, rms_log_error =  6.556e-02 },
  { corner = "fs", temp_c =  27, l_um = 0.45, is_per_square =  3.750e-07, n =  1.300e+00, vt0 =  5.794e-01, rms_log_error =  5.931e-02 },
  { corner = "fs", temp_c =  80, l_um = 0.45, is_per_square =  4.178e-07, n =  1.338e+00, vt0 =  5.447e-01, rms_log_error =  5.611e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.6, is_per_square =  3.030e-07, n =  1.226e+00, vt0 =  6.316e-01, rms_log_error =  5.499e-02 },
  { corner = "fs", temp_c =  27, l_um =  0.6, is_per_square =  3.311e-07, n =  1.254e+00, vt0 =  6.031e-01, rms_log_error =  5.041e-02 },
  { corner = "fs", temp_c =  80, l_um =  0.6, is_per_square =  3.640e-07, n =  1.290e+00, vt0 =  5.646e-01, rms_log_error =  4.707e-02 },
  { corner = "fs", temp_c = -20, l_um =    1, is_per_square =  2.850e-07, n =  1.230e+00, vt0 =  6.229e-01, rms_log_error =  4.642e-02 },
  { corner = "fs", temp_c =  27, l_um =    1, is_per_square =  3.098e-07, n =  1.259e+00, vt0 =  5.903e-01, rms_log_error =  4.065e-02 },
  { corner = "fs", temp_c =  80, l_um =    1, is_per_square =  3.395e-07, n =  1.296e+00, vt0 =  5.474e-01, rms_log_error =  3.780e-02 },
  { corner = "fs", temp_c = -20, l_um =    2, is_per_square =  2.755e-07, n =  1.255e+00, vt0 =  6.019e-01, rms_log_error =  3.260e-02 },
  { corner = "fs", temp_c =  27, l_um =    2, is_per_square =  3.016e-07, n =  1.285e+00, vt0 =  5.667e-01, rms_log_error =  2.861e-02 },
  { corner = "fs", temp_c =  80, l_um =    2, is_per_square =  3.297e-07, n =  1.319e+00, vt0 =  5.202e-01, rms_log_error =  2.590e-02 },
  { corner = "fs", temp_c = -20, l_um =    5, is_per_square =  1.993e-07, n =  1.325e+00, vt0 =  6.018e-01, rms_log_error =  2.269e-02 },
  { corner = "fs", temp_c =  27, l_um =    5, is_per_square =  2.490e-07, n =  1.341e+00, vt0 =  5.646e-01, rms_log_error =  1.551e-02 },
  { corner = "fs", temp_c =  80, l_um =    5, is_per_square =  2.961e-07, n =  1.365e+00, vt0 =  5.156e-01, rms_log_error =  8.536e-03 },
  { corner = "fs", temp_c = -20, l_um =   10, is_per_square =  1.784e-07, n =  1.350e+00, vt0 =  6.007e-01, rms_log_error =  3.652e-02 },
  { corner = "fs", temp_c =  27, l_um =   10, is_per_square =  2.329e-07, n =  1.365e+00, vt0 =  5.638e-01, rms_log_error =  2.788e-02 },
  { corner = "fs", temp_c =  80, l_um =   10, is_per_square =  2.843e-07, n =  1.384e+00, vt0 =  5.143e-01, rms_log_error =  1.842e-02 },
]

temperature = [
  { corner = "tt", l_um =    2, is_per_square =  2.667e-07, n =  1.280e+00, vt0 =  5.843e-01, phi_v =  5.000e+01, dn_dt =  2.689e-04, dvt0_dt = -8.599e-04, mobility_m =  1.603e+00, rms_weak =  8.107e-02, rms_moderate =  8.376e-02, rms_strong =  5.709e-02, rms_triode =  4.489e-02 },
  { corner = "tt", l_um =    5, is_per_square =  2.456e-07, n =  1.361e+00, vt0 =  5.882e-01, phi_v =  1.924e+00, dn_dt =  3.085e-05, dvt0_dt = -9.576e-04, mobility_m =  1.283e+00, rms_weak =  5.941e-02, rms_moderate =  5.074e-02, rms_strong =  1.678e-02, rms_triode =  3.879e-02 },
  { corner = "tt", l_um =   10, is_per_square =  2.378e-07, n =  1.391e+00, vt0 =  5.892e-01, phi_v =  1.542e+00, dn_dt =  3.577e-05, dvt0_dt = -9.665e-04, mobility_m =  1.149e+00, rms_weak =  8.138e-02, rms_moderate =  5.737e-02, rms_strong =  2.931e-02, rms_triode =  5.352e-02 },
  { corner = "ss", l_um =    2, is_per_square =  2.555e-07, n =  1.285e+00, vt0 =  6.272e-01, phi_v =  5.000e+01, dn_dt =  2.090e-04, dvt0_dt = -8.776e-04, mobility_m =  1.615e+00, rms_weak =  8.168e-02, rms_moderate =  8.325e-02, rms_strong =  5.813e-02, rms_triode =  4.574e-02 },
  { corner = "ss", l_um =    5, is_per_square =  2.337e-07, n =  1.367e+00, vt0 =  6.302e-01, phi_v =  2.096e+00, dn_dt =  4.186e-05, dvt0_dt = -9.680e-04, mobility_m =  1.264e+00, rms_weak =  5.663e-02, rms_moderate =  4.949e-02, rms_strong =  1.621e-02, rms_triode =  3.788e-02 },
  { corner = "ss", l_um =   10, is_per_square =  2.256e-07, n =  1.398e+00, vt0 =  6.311e-01, phi_v =  1.617e+00, dn_dt =  8.796e-06, dvt0_dt = -9.801e-04, mobility_m =  1.131e+00, rms_weak =  7.722e-02, rms_moderate =  5.583e-02, rms_strong =  2.758e-02, rms_triode =  5.177e-02 },
  { corner = "ff", l_um =    2, is_per_square =  2.788e-07, n =  1.273e+00, vt0 =  5.394e-01, phi_v =  5.000e+01, dn_dt =  2.850e-04, dvt0_dt = -8.455e-04, mobility_m =  1.596e+00, rms_weak =  8.208e-02, rms_moderate =  8.196e-02, rms_strong =  5.552e-02, rms_triode =  4.275e-02 },
  { corner = "ff", l_um =    5, is_per_square =  2.596e-07, n =  1.356e+00, vt0 =  5.442e-01, phi_v =  1.721e+00, dn_dt =  1.879e-05, dvt0_dt = -9.471e-04, mobility_m =  1.302e+00, rms_weak =  6.405e-02, rms_moderate =  5.268e-02, rms_strong =  1.727e-02, rms_triode =  3.987e-02 },
  { corner = "ff", l_um =   10, is_per_square =  2.522e-07, n =  1.386e+00, vt0 =  5.454e-01, phi_v =  1.439e+00, dn_dt =  5.966e-06, dvt0_dt = -9.577e-04, mobility_m =  1.175e+00, rms_weak =  8.766e-02, rms_moderate =  5.932e-02, rms_strong =  3.036e-02, rms_triode =  5.566e-02 },
  { corner = "sf", l_um =    2, is_per_square =  2.613e-07, n =  1.283e+00, vt0 =  6.058e-01, phi_v =  5.000e+01, dn_dt =  2.633e-04, dvt0_dt = -8.667e-04, mobility_m =  1.605e+00, rms_weak =  8.105e-02, rms_moderate =  8.393e-02, rms_strong =  5.778e-02, rms_triode =  4.544e-02 },
  { corner = "sf", l_um =    5, is_per_square =  2.396e-07, n =  1.364e+00, vt0 =  6.091e-01, phi_v =  2.008e+00, dn_dt =  3.613e-05, dvt0_dt = -9.629e-04, mobility_m =  1.274e+00, rms_weak =  5.801e-02, rms_moderate =  5.012e-02, rms_strong =  1.651e-02, rms_triode =  3.835e-02 },
  { corner = "sf", l_um =   10, is_per_square =  2.317e-07, n =  1.395e+00, vt0 =  6.101e-01, phi_v =  1.556e+00, dn_dt = -2.119e-06, dvt0_dt = -9.756e-04, mobility_m =  1.144e+00, rms_weak =  7.927e-02, rms_moderate =  5.677e-02, rms_strong =  2.823e-02, rms_triode =  5.244e-02 },
  { corner = "fs", l_um =    2, is_per_square =  2.726e-07, n =  1.276e+00, vt0 =  5.618e-01, phi_v =  5.000e+01, dn_dt =  2.766e-04, dvt0_dt = -8.527e-04, mobility_m =  1.600e+00, rms_weak =  8.163e-02, rms_moderate =  8.242e-02, rms_strong =  5.650e-02, rms_triode =  4.382e-02 },
  { corner = "fs", l_um =    5, is_per_square =  2.525e-07, n =  1.359e+00, vt0 =  5.661e-01, phi_v =  1.818e+00, dn_dt =  2.455e-05, dvt0_dt = -9.525e-04, mobility_m =  1.293e+00, rms_weak =  6.202e-02, rms_moderate =  5.195e-02, rms_strong =  1.707e-02, rms_triode =  3.935e-02 },
  { corner = "fs", l_um =   10, is_per_square =  2.448e-07, n =  1.388e+00, vt0 =  5.672e-01, phi_v =  1.509e+00, dn_dt =  1.610e-05, dvt0_dt = -9.625e-04, mobility_m =  1.163e+00, rms_weak =  8.489e-02, rms_moderate =  5.836e-02, rms_strong =  3.004e-02, rms_triode =  5.486e-02 },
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
  { corner = "tt", temp_c = -20, l_um =  0.4, is_per_square =  9.282e-08, n =  1.462e+00, vt0 =  6.314e-01, rms_log_error =  6.998e-03 },
  { corner = "tt", temp_c =  27, l_um =  0.4, is_per_square =  1.191e-07, n =  1.478e+00, vt0 =  5.932e-01, rms_log_error =  6.928e-03 },
  { corner = "tt", temp_c =  80, l_um =  0.4, is_per_square =  1.475e-07, n =  1.500e+00, vt0 =  5.421e-01, rms_log_error =  1.548e-02 },
  { corner = "tt", temp_c = -20, l_um =  0.6, is_per_square =  9.557e-08, n =  1.487e+00, vt0 =  6.694e-01, rms_log_error =  5.725e-03 },
  { corner = "tt", temp_c =  27, l_um =  0.6, is_per_square =  1.181e-07, n =  1.506e+00, vt0 =  6.270e-01, rms_log_error =  1.188e-02 },
  { corner = "tt", temp_c =  80, l_um =  0.6, is_per_square =  1.420e-07, n =  1.534e+00, vt0 =  5.715e-01, rms_log_error =  1.936e-02 },
  { corner = "tt", temp_c = -20, l_um =    1, is_per_square =  9.536e-08, n =  1.493e+00, vt0 =  6.914e-01, rms_log_error =  1.113e-02 },
  { corner = "tt", temp_c =  27, l_um =    1, is_per_square =  1.149e-07, n =  1.515e+00, vt0 =  6.466e-01, rms_log_error =  1.515e-02 },
  { corner = "tt", temp_c =  80, l_um =    1, is_per_square =  1.358e-07, n =  1.547e+00, vt0 =  5.888e-01, rms_log_error =  1.957e-02 },
  { corner = "tt", temp_c = -20, l_um =    2, is_per_square =  9.160e-08, n =  1.495e+00, vt0 =  7.043e-01, rms_log_error =  1.221e-02 },
  { corner = "tt", temp_c =  27, l_um =    2, is_per_square =  1.093e-07, n =  1.518e+00, vt0 =  6.583e-01, rms_log_error =  1.494e-02 },
  { corner = "tt", temp_c =  80, l_um =    2, is_per_square =  1.286e-07, n =  1.552e+00, vt0 =  5.994e-01, rms_log_error =  1.787e-02 },
  { corner = "tt", temp_c = -20, l_um =    5, is_per_square =  8.756e-08, n =  1.494e+00, vt0 =  7.101e-01, rms_log_error =  1.104e-02 },
  { corner = "tt", temp_c =  27, l_um =    5, is_per_square =  1.046e-07, n =  1.518e+00, vt0 =  6.636e-01, rms_log_error =  1.317e-02 },
  { corner = "tt", temp_c =  80, l_um =    5, is_per_square =  1.235e-07, n =  1.554e+00, vt0 =  6.043e-01, rms_log_error =  1.636e-02 },
  { corner = "tt", temp_c = -20, l_um =   10, is_per_square =  8.609e-08, n =  1.495e+00, vt0 =  7.117e-01, rms_log_error =  1.037e-02 },
  { corner = "tt", temp_c =  27, l_um =   10, is_per_square =  1.028e-07, n =  1.518e+00, vt0 =  6.650e-01, rms_log_error =  1.265e-02 },
  { corner = "tt", temp_c =  80, l_um =   10, is_per_square =  1.218e-07, n =  1.555e+00, vt0 =  6.057e-01, rms_log_error =  1.573e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.4, is_per_square =  8.815e-08, n =  1.469e+00, vt0 =  7.033e-01, rms_log_error =  5.933e-03 },
  { corner = "ss", temp_c =  27, l_um =  0.4, is_per_square =  1.128e-07, n =  1.484e+00, vt0 =  6.642e-01, rms_log_error =  9.255e-03 },
  { corner = "ss", temp_c =  80, l_um =  0.4, is_per_square =  1.392e-07, n =  1.505e+00, vt0 =  6.120e-01, rms_log_error =  1.879e-02 },
  { corner = "ss", temp_c = -20, l_um =  0.6, is_per_square =  9.162e-08, n =  1.497e+00, vt0 =  7.292e-01, rms_log_error =  7.119e-03 },
  { corner = "ss", temp_c =  27, l_um =  0.6, is_per_square =  1.130e-07, n =  1.516e+00, vt0 =  6.858e-01, rms_log_error =  1.368e-02 },
  { corner = "ss", temp_c =  80, l_um =  0.6, is_per_square =  1.357e-07, n =  1.544e+00, vt0 =  6.292e-01, rms_log_error =  2.111e-02 },
  { corner = "ss", temp_c = -20, l_um =    1, is_per_square =  9.212e-08, n =  1.507e+00, vt0 =  7.454e-01, rms_log_error =  1.179e-02 },
  { corner = "ss", temp_c =  27, l_um =    1, is_per_square =  1.109e-07, n =  1.528e+00, vt0 =  6.998e-01, rms_log_error =  1.592e-02 },
  { corner = "ss", temp_c =  80, l_um =    1, is_per_square =  1.309e-07, n =  1.560e+00, vt0 =  6.409e-01, rms_log_error =  2.048e-02 },
  { corner = "ss", temp_c = -20, l_um =    2, is_per_square =  8.867e-08, n =  1.509e+00, vt0 =  7.556e-01, rms_log_error =  1.239e-02 },
  { corner = "ss", temp_c =  27, l_um =    2, is_per_square =  1.058e-07, n =  1.532e+00, vt0 =  7.087e-01, rms_log_error =  1.512e-02 },
  { corner = "ss", temp_c =  80, l_um =    2, is_per_square =  1.248e-07, n =  1.567e+00, vt0 =  6.489e-01, rms_log_error =  1.842e-02 },
  { corner = "ss", temp_c = -20, l_um =    5, is_per_square =  8.483e-08, n =  1.509e+00, vt0 =  7.602e-01, rms_log_error =  1.098e-02 },
  { corner = "ss", temp_c =  27, l_um =    5, is_per_square =  1.017e-07, n =  1.534e+00, vt0 =  7.130e-01, rms_log_error =  1.337e-02 },
  { corner = "ss", temp_c =  80, l_um =    5, is_per_square =  1.197e-07, n =  1.568e+00, vt0 =  6.525e-01, rms_log_error =  1.592e-02 },
  { corner = "ss", temp_c = -20, l_um =   10, is_per_square =  8.343e-08, n =  1.509e+00, vt0 =  7.615e-01, rms_log_error =  1.023e-02 },
  { corner = "ss", temp_c =  27, l_um =   10, is_per_square =  9.976e-08, n =  1.533e+00, vt0 =  7.139e-01, rms_log_error =  1.223e-02 },
  { corner = "ss", temp_c =  80, l_um =   10, is_per_square =  1.181e-07, n =  1.569e+00, vt0 =  6.535e-01, rms_log_error =  1.517e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.4, is_per_square =  9.772e-08, n =  1.455e+00, vt0 =  5.589e-01, rms_log_error =  8.658e-03 },
  { corner = "ff", temp_c =  27, l_um =  0.4, is_per_square =  1.258e-07, n =  1.472e+00, vt0 =  5.216e-01, rms_log_error =  5.851e-03 },
  { corner = "ff", temp_c =  80, l_um =  0.4, is_per_square =  1.566e-07, n =  1.496e+00, vt0 =  4.716e-01, rms_log_error =  1.198e-02 },
  { corner = "ff", temp_c = -20, l_um =  0.6, is_per_square =  9.947e-08, n =  1.476e+00, vt0 =  6.094e-01, rms_log_error =  4.721e-03 },
  { corner = "ff", temp_c =  27, l_um =  0.6, is_per_square =  1.228e-07, n =  1.494e+00, vt0 =  5.677e-01, rms_log_error =  1.034e-02 },
  { corner = "ff", temp_c =  80, l_um =  0.6, is_per_square =  1.481e-07, n =  1.524e+00, vt0 =  5.133e-01, rms_log_error =  1.711e-02 },
  { corner = "ff", temp_c = -20, l_um =    1, is_per_square =  9.846e-08, n =  1.479e+00, vt0 =  6.373e-01, rms_log_error =  1.056e-02 },
  { corner = "ff", temp_c =  27, l_um =    1, is_per_square =  1.189e-07, n =  1.502e+00, vt0 =  5.935e-01, rms_log_error =  1.421e-02 },
  { corner = "ff", temp_c =  80, l_um =    1, is_per_square =  1.406e-07, n =  1.534e+00, vt0 =  5.368e-01, rms_log_error =  1.883e-02 },
  { corner = "ff", temp_c = -20, l_um =    2, is_per_square =  9.419e-08, n =  1.481e+00, vt0 =  6.530e-01, rms_log_error =  1.240e-02 },
  { corner = "ff", temp_c =  27, l_um =    2, is_per_square =  1.127e-07, n =  1.504e+00, vt0 =  6.081e-01, rms_log_error =  1.490e-02 },
  { corner = "ff", temp_c =  80, l_um =    2, is_per_square =  1.327e-07, n =  1.538e+00, vt0 =  5.503e-01, rms_log_error =  1.788e-02 },
  { corner = "ff", temp_c = -20, l_um =    5, is_per_square =  9.005e-08, n =  1.480e+00, vt0 =  6.602e-01, rms_log_error =  1.124e-02 },
  { corner = "ff", temp_c =  27, l_um =    5, is_per_square =  1.075e-07, n =  1.504e+00, vt0 =  6.145e-01, rms_log_error =  1.365e-02 },
  { corner = "ff", temp_c =  80, l_um =    5, is_per_square =  1.267e-07, n =  1.538e+00, vt0 =  5.561e-01, rms_log_error =  1.633e-02 },
  { corner = "ff", temp_c = -20, l_um =   10, is_per_square =  8.851e-08, n =  1.480e+00, vt0 =  6.622e-01, rms_log_error =  1.065e-02 },
  { corner = "ff", temp_c =  27, l_um =   10, is_per_square =  1.058e-07, n =  1.504e+00, vt0 =  6.164e-01, rms_log_error =  1.302e-02 },
  { corner = "ff", temp_c =  80, l_um =   10, is_per_square =  1.249e-07, n =  1.539e+00, vt0 =  5.578e-01, rms_log_error =  1.581e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.4, is_per_square =  9.524e-08, n =  1.459e+00, vt0 =  5.951e-01, rms_log_error =  7.799e-03 },
  { corner = "sf", temp_c =  27, l_um =  0.4, is_per_square =  1.224e-07, n =  1.475e+00, vt0 =  5.573e-01, rms_log_error =  6.099e-03 },
  { corner = "sf", temp_c =  80, l_um =  0.4, is_per_square =  1.519e-07, n =  1.497e+00, vt0 =  5.067e-01, rms_log_error =  1.353e-02 },
  { corner = "sf", temp_c = -20, l_um =  0.6, is_per_square =  9.749e-08, n =  1.481e+00, vt0 =  6.393e-01, rms_log_error =  5.186e-03 },
  { corner = "sf", temp_c =  27, l_um =  0.6, is_per_square =  1.206e-07, n =  1.501e+00, vt0 =  5.973e-01, rms_log_error =  1.116e-02 },
  { corner = "sf", temp_c =  80, l_um =  0.6, is_per_square =  1.447e-07, n =  1.528e+00, vt0 =  5.421e-01, rms_log_error =  1.821e-02 },
  { corner = "sf", temp_c = -20, l_um =    1, is_per_square =  9.675e-08, n =  1.486e+00, vt0 =  6.642e-01, rms_log_error =  1.070e-02 },
  { corner = "sf", temp_c =  27, l_um =    1, is_per_square =  1.168e-07, n =  1.508e+00, vt0 =  6.199e-01, rms_log_error =  1.435e-02 },
  { corner = "sf", temp_c =  80, l_um =    1, is_per_square =  1.384e-07, n =  1.542e+00, vt0 =  5.629e-01, rms_log_error =  1.934e-02 },
  { corner = "sf", temp_c = -20, l_um =    2, is_per_square =  9.278e-08, n =  1.487e+00, vt0 =  6.785e-01, rms_log_error =  1.202e-02 },
  { corner = "sf", temp_c =  27, l_um =    2, is_per_square =  1.108e-07, n =  1.510e+00, vt0 =  6.330e-01, rms_log_error =  1.473e-02 },
  { corner = "sf", temp_c =  80, l_um =    2, is_per_square =  1.309e-07, n =  1.546e+00, vt0 =  5.749e-01, rms_log_error =  1.806e-02 },
  { corner = "sf", temp_c = -20, l_um =    5, is_per_square =  8.864e-08, n =  1.486e+00, vt0 =  6.850e-01, rms_log_error =  1.099e-02 },
  { corner = "sf", temp_c =  27, l_um =    5, is_per_square =  1.061e-07, n =  1.512e+00, vt0 =  6.391e-01, rms_log_error =  1.367e-02 },
  { corner = "sf", temp_c =  80, l_um =    5, is_per_square =  1.251e-07, n =  1.546e+00, vt0 =  5.801e-01, rms_log_error =  1.633e-02 },
  { corner = "sf", temp_c = -20, l_um =   10, is_per_square =  8.715e-08, n =  1.487e+00, vt0 =  6.868e-01, rms_log_error =  1.036e-02 },
  { corner = "sf", temp_c =  27, l_um =   10, is_per_square =  1.041e-07, n =  1.510e+00, vt0 =  6.405e-01, rms_log_error =  1.266e-02 },
  { corner = "sf", temp_c =  80, l_um =   10, is_per_square =  1.233e-07, n =  1.547e+00, vt0 =  5.817e-01, rms_log_error =  1.576e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.4, is_per_square =  9.042e-08, n =  1.466e+00, vt0 =  6.672e-01, rms_log_error =  6.385e-03 },
  { corner = "fs", temp_c =  27, l_um =  0.4, is_per_square =  1.158e-07, n =  1.481e+00, vt0 =  6.286e-01, rms_log_error =  7.954e-03 },
  { corner = "fs", temp_c =  80, l_um =  0.4, is_per_square =  1.433e-07, n =  1.502e+00, vt0 =  5.769e-01, rms_log_error =  1.670e-02 },
  { corner = "fs", temp_c = -20, l_um =  0.6, is_per_square =  9.352e-08, n =  1.492e+00, vt0 =  6.992e-01, rms_log_error =  6.541e-03 },
  { corner = "fs", temp_c =  27, l_um =  0.6, is_per_square =  1.156e-07, n =  1.511e+00, vt0 =  6.564e-01, rms_log_error =  1.253e-02 },
  { corner = "fs", temp_c =  80, l_um =  0.6, is_per_square =  1.388e-07, n =  1.539e+00, vt0 =  6.003e-01, rms_log_error =  2.017e-02 },
  { corner = "fs", temp_c = -20, l_um =    1, is_per_square =  9.358e-08, n =  1.499e+00, vt0 =  7.182e-01, rms_log_error =  1.132e-02 },
  { corner = "fs", temp_c =  27, l_um =    1, is_per_square =  1.127e-07, n =  1.521e+00, vt0 =  6.730e-01, rms_log_error =  1.536e-02 },
  { corner = "fs", temp_c =  80, l_um =    1, is_per_square =  1.336e-07, n =  1.555e+00, vt0 =  6.150e-01, rms_log_error =  2.016e-02 },
  { corner = "fs", temp_c = -20, l_um =    2, is_per_square =  8.996e-08, n =  1.501e+00, vt0 =  7.298e-01, rms_log_error =  1.215e-02 },
  { corner = "fs", temp_c =  27, l_um =    2, is_per_square =  1.074e-07, n =  1.524e+00, vt0 =  6.833e-01, rms_log_error =  1.485e-02 },
  { corner = "fs", temp_c =  80, l_um =    2, is_per_square =  1.267e-07, n =  1.560e+00, vt0 =  6.241e-01, rms_log_error =  1.812e-02 },
  { corner = "fs", temp_c = -20, l_um =    5, is_per_square =  8.631e-08, n =  1.502e+00, vt0 =  7.352e-01, rms_log_error =  1.115e-02 },
  { corner = "fs", temp_c =  27, l_um =    5, is_per_square =  1.031e-07, n =  1.526e+00, vt0 =  6.883e-01, rms_log_error =  1.326e-02 },
  { corner = "fs", temp_c =  80, l_um =    5, is_per_square =  1.214e-07, n =  1.560e+00, vt0 =  6.282e-01, rms_log_error =  1.582e-02 },
  { corner = "fs", temp_c = -20, l_um =   10, is_per_square =  8.461e-08, n =  1.501e+00, vt0 =  7.365e-01, rms_log_error =  1.015e-02 },
  { corner = "fs", temp_c =  27, l_um =   10, is_per_square =  1.015e-07, n =  1.526e+00, vt0 =  6.896e-01, rms_log_error =  1.250e-02 },
  { corner = "fs", temp_c =  80, l_um =   10, is_per_square =  1.197e-07, n =  1.561e+00, vt0 =  6.294e-01, rms_log_error =  1.513e-02 },
]

temperature = [
  { corner = "tt", l_um =    2, is_per_square =  9.807e-08, n =  1.489e+00, vt0 =  6.483e-01, phi_v =  5.000e+01, dn_dt =  2.807e-04, dvt0_dt = -1.087e-03, mobility_m =  1.104e+00, rms_weak =  5.864e-02, rms_moderate =  3.787e-02, rms_strong =  3.106e-02, rms_triode =  4.932e-02 },
  { corner = "tt", l_um =    5, is_per_square =  9.548e-08, n =  1.494e+00, vt0 =  6.546e-01, phi_v =  5.000e+01, dn_dt =  3.061e-04, dvt0_dt = -1.096e-03, mobility_m =  1.111e+00, rms_weak =  5.411e-02, rms_moderate =  3.662e-02, rms_strong =  2.557e-02, rms_triode =  4.341e-02 },
  { corner = "tt", l_um =   10, is_per_square =  9.465e-08, n =  1.496e+00, vt0 =  6.566e-01, phi_v =  5.000e+01, dn_dt =  3.181e-04, dvt0_dt = -1.098e-03, mobility_m =  1.110e+00, rms_weak =  5.440e-02, rms_moderate =  3.446e-02, rms_strong =  2.383e-02, rms_triode =  4.123e-02 },
  { corner = "ss", l_um =    2, is_per_square =  9.515e-08, n =  1.503e+00, vt0 =  6.988e-01, phi_v =  5.000e+01, dn_dt =  2.703e-04, dvt0_dt = -1.108e-03, mobility_m =  1.106e+00, rms_weak =  5.812e-02, rms_moderate =  3.749e-02, rms_strong =  2.960e-02, rms_triode =  4.956e-02 },
  { corner = "ss", l_um =    5, is_per_square =  9.313e-08, n =  1.509e+00, vt0 =  7.042e-01, phi_v =  5.000e+01, dn_dt =  3.059e-04, dvt0_dt = -1.115e-03, mobility_m =  1.112e+00, rms_weak =  5.232e-02, rms_moderate =  3.533e-02, rms_strong =  2.361e-02, rms_triode =  4.164e-02 },
  { corner = "ss", l_um =   10, is_per_square =  9.245e-08, n =  1.512e+00, vt0 =  7.059e-01, phi_v =  5.000e+01, dn_dt =  3.204e-04, dvt0_dt = -1.116e-03, mobility_m =  1.110e+00, rms_weak =  5.162e-02, rms_moderate =  3.423e-02, rms_strong =  2.177e-02, rms_triode =  3.890e-02 },
  { corner = "ff", l_um =    2, is_per_square =  1.003e-07, n =  1.472e+00, vt0 =  5.977e-01, phi_v =  5.000e+01, dn_dt =  2.832e-04, dvt0_dt = -1.068e-03, mobility_m =  1.101e+00, rms_weak =  5.762e-02, rms_moderate =  3.861e-02, rms_strong =  3.269e-02, rms_triode =  4.953e-02 },
  { corner = "ff", l_um =    5, is_per_square =  9.747e-08, n =  1.478e+00, vt0 =  6.051e-01, phi_v =  5.000e+01, dn_dt =  3.057e-04, dvt0_dt = -1.078e-03, mobility_m =  1.107e+00, rms_weak =  5.710e-02, rms_moderate =  3.718e-02, rms_strong =  2.798e-02, rms_triode =  4.584e-02 },
  { corner = "ff", l_um =   10, is_per_square =  9.632e-08, n =  1.479e+00, vt0 =  6.072e-01, phi_v =  5.000e+01, dn_dt =  2.771e-04, dvt0_dt = -1.084e-03, mobility_m =  1.112e+00, rms_weak =  5.538e-02, rms_moderate =  3.635e-02, rms_strong =  2.625e-02, rms_triode =  4.398e-02 },
  { corner = "sf", l_um =    2, is_per_square =  9.919e-08, n =  1.481e+00, vt0 =  6.230e-01, phi_v =  5.000e+01, dn_dt =  2.815e-04, dvt0_dt = -1.078e-03, mobility_m =  1.103e+00, rms_weak =  5.755e-02, rms_moderate =  3.889e-02, rms_strong =  3.176e-02, rms_triode =  4.926e-02 },
  { corner = "sf", l_um =    5, is_per_square =  9.635e-08, n =  1.485e+00, vt0 =  6.298e-01, phi_v =  5.000e+01, dn_dt =  3.043e-04, dvt0_dt = -1.087e-03, mobility_m =  1.109e+00, rms_weak =  5.418e-02, rms_moderate =  3.693e-02, rms_strong =  2.660e-02, rms_triode =  4.429e-02 },
  { corner = "sf", l_um =   10, is_per_square =  9.542e-08, n =  1.487e+00, vt0 =  6.318e-01, phi_v =  5.000e+01, dn_dt =  3.138e-04, dvt0_dt = -1.089e-03, mobility_m =  1.108e+00, rms_weak =  5.374e-02, rms_moderate =  3.628e-02, rms_strong =  2.492e-02, rms_triode =  4.245e-02 },
  { corner = "fs", l_um =    2, is_per_square =  9.645e-08, n =  1.495e+00, vt0 =  6.734e-01, phi_v =  5.000e+01, dn_dt =  2.726e-04, dvt0_dt = -1.098e-03, mobility_m =  1.105e+00, rms_weak =  5.691e-02, rms_moderate =  3.827e-02, rms_strong =  3.001e-02, rms_triode =  4.906e-02 },
  { corner = "fs", l_um =    5, is_per_square =  9.444e-08, n =  1.503e+00, vt0 =  6.795e-01, phi_v =  5.000e+01, dn_dt =  3.089e-04, dvt0_dt = -1.105e-03, mobility_m =  1.111e+00, rms_weak =  5.492e-02, rms_moderate =  3.532e-02, rms_strong =  2.471e-02, rms_triode =  4.265e-02 },
  { corner = "fs", l_um =   10, is_per_square =  9.367e-08, n =  1.505e+00, vt0 =  6.813e-01, phi_v =  5.000e+01, dn_dt =  3.224e-04, dvt0_dt = -1.107e-03, mobility_m =  1.110e+00, rms_weak =  5.293e-02, rms_moderate =  3.440e-02, rms_strong =  2.288e-02, rms_triode =  4.020e-02 },
]

flicker = [
  { l_um =    2, density_a = 1e-08, k_v2um2 =  4.299e-10, af =  1.152e+00 },
  { l_um =    2, density_a = 1e-07, k_v2um2 =  5.343e-10, af =  1.152e+00 },
  { l_um =    2, density_a = 1e-06, k_v2um2 =  9.953e-10, af =  1.152e+00 },
  { l_um =   10, density_a = 1e-08, k_v2um2 =  4.022e-10, af =  1.153e+00 },
  { l_um =   10, density_a = 1e-07, k_v2um2 =  5.043e-10, af =  1.152e+00 },
  { l_um =   10, density_a = 1e-06, k_v2um2 =  9.484e-10, af =  1.152e+00 },
]

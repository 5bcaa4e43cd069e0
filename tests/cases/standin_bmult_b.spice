* standin_bmult_b: ideal stand-in for bmult_b, for the bench tests only
* ============================================================================
* standin_bmult_b.spice   bmult_b figures set by parameters
* ============================================================================
* Draws three branches of b_i0 (A at 27 C, 3.3 V) with a linear temperature
* coefficient b_tc (1/C) and line slope b_line (1/V). At 27 C s2 is held at
* b_n U_T ln(b_ratio) and g5 at b_g5 (V), and n and g5 move linearly with
* temperature, by b_n_tc (1/C) and b_g5_tc (V/C).

.subckt bmult_b VDD VSS NBIAS PBIAS
bsupply VDD VSS i = 3*b_i0*(1 + b_tc*(temper - 27))*(1 + b_line*(v(VDD, VSS) - 3.3))
bs2 s2 VSS v = (b_n + b_n_tc*(temper - 27))*8.617333e-5*(temper + 273.15)*ln(b_ratio)
bg5 g5 VSS v = b_g5 + b_g5_tc*(temper - 27)
rs2 s2 VSS 1meg
rg5 g5 VSS 1meg
rn NBIAS VSS 1meg
rp PBIAS VDD 1meg
.ends bmult_b

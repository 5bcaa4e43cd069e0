* standin_bmult_a: ideal stand-in for bmult_a, for the bench tests only
* ============================================================================
* standin_bmult_a.spice   bmult_a figures set by parameters
* ============================================================================
* Draws three branches of a_i0 (A at 27 C, 3.3 V) with a linear temperature
* coefficient a_tc (1/C) and line slope a_line (1/V). At 27 C s2 is held at
* a_n U_T ln(a_ratio) and g5 at a_g5 (V), and n and g5 move linearly with
* temperature, by a_n_tc (1/C) and a_g5_tc (V/C).

.subckt bmult_a VDD VSS NBIAS PBIAS
bsupply VDD VSS i = 3*a_i0*(1 + a_tc*(temper - 27))*(1 + a_line*(v(VDD, VSS) - 3.3))
bs2 s2 VSS v = (a_n + a_n_tc*(temper - 27))*8.617333e-5*(temper + 273.15)*ln(a_ratio)
bg5 g5 VSS v = a_g5 + a_g5_tc*(temper - 27)
rs2 s2 VSS 1meg
rg5 g5 VSS 1meg
rn NBIAS VSS 1meg
rp PBIAS VDD 1meg
.ends bmult_a

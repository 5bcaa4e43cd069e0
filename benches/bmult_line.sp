* bmult_line: I_A and I_B of the beta-multipliers from 3.0 V to 3.6 V
* ============================================================================
* bmult_line.sp   supply sweep of bmult_a and bmult_b
* ============================================================================
* Each cell's current is a third of its own supply current, read through a
* zero-volt source. The nodesets put both loops near their working point,
* and the checks below refuse the high state as bmult_temp does. K2/K1 must
* equal m2/m1 of design/nanobias.toml.

vsup vdd 0 {vdd}
va vdd vdda 0
vb vdd vddb 0
xa vdda 0 nba pba bmult_a
xb vddb 0 nbb pbb bmult_b

* the corner's temperature, for U_T
btemp tcel 0 v = temper

.nodeset v(nba)=0.6 v(pba)=2.5 v(xa.g5)=0.9
.nodeset v(nbb)=0.6 v(pbb)=2.5 v(xb.g5)=0.9

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
dc vsup 3.0 3.6 0.05

* K2/K1 of each cell
let ratio_a = 4
let ratio_b = 2

* currents and loop voltages
let ia = i(va)/3
let ib = i(vb)/3
let ut = 8.617333e-5*(v(tcel)+273.15)
let na = v(xa.s2)/(ut*ln(ratio_a))
let nb = v(xb.s2)/(ut*ln(ratio_b))
let roof_a = v(xa.g5) - v(vdd)
let roof_b = v(xb.g5) - v(vdd)
meas dc iamax max ia
meas dc iamin min ia
meas dc ibmax max ib
meas dc ibmin min ib
meas dc namin min na
meas dc namax max na
meas dc nbmin min nb
meas dc nbmax max nb
meas dc roof_a_max max roof_a
meas dc roof_b_max max roof_b

* working state over the whole sweep: current above 1 nA, V_DS5 near
* n U_T ln(K2/K1) with 1 < n < 2, and the gate of M6 at least 1 V below VDD
let ok_a = (iamin gt 1e-9) and (namin gt 1) and (namax lt 2) and (roof_a_max lt -1)
let ok_b = (ibmin gt 1e-9) and (nbmin gt 1) and (nbmax lt 2) and (roof_b_max lt -1)

* a cell out of its working state moves its 3.3 V crossing out of the
* sweep, which fails the measure that its figure uses
let gate_a = v(vdd) - 10*(1 - ok_a)
let gate_b = v(vdd) - 10*(1 - ok_b)
meas dc ia_ref find ia when gate_a=3.3
meas dc ib_ref find ib when gate_b=3.3

let line_a_pct_v = (iamax-iamin)/(ia_ref*0.6)*100
let line_b_pct_v = (ibmax-ibmin)/(ib_ref*0.6)*100
echo "line_a_pct_v = $&line_a_pct_v"
echo "line_b_pct_v = $&line_b_pct_v"
.endc

.end

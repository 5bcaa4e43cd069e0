* bmult_line: I_A and I_B of the beta-multipliers from 3.0 V to 3.6 V
* ============================================================================
* bmult_line.sp   supply sweep of bmult_a and bmult_b
* ============================================================================
* Each cell's current is a third of its own supply current, read through a
* zero-volt source. The nodesets put both loops near their working point at
* 3.3 V, and the sweep runs from there down to 3.0 V and up to 3.6 V, so
* that every point starts from its neighbour. The checks below refuse the
* high state as bmult_temp does. K2/K1 must equal m2/m1 of
* design/nanobias.toml.

vsup vdd 0 3.3
va vdd vdda 0
vb vdd vddb 0
xa vdda 0 nba pba bmult_a
xb vddb 0 nbb pbb bmult_b

* the corner's temperature, for U_T
btemp tcel 0 v = temper

.nodeset v(nba)=0.62 v(pba)=2.6 v(xa.g5)=1.27 v(xa.s2)=0.048
.nodeset v(nbb)=0.66 v(pbb)=2.6 v(xb.g5)=1.12 v(xb.s2)=0.066

* the default reltol of 1e-3 leaves errors of a few 0.1 % in the loop
* current, which swamps the line figure
.options reltol=1e-5

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1

* K2/K1 of each cell
let ratio_a = 5
let ratio_b = 8

* two halves from 3.3 V, the lower one first, each with its currents and
* loop voltages
dc vsup 3.3 3.0 -0.01
let ia = i(va)/3
let ib = i(vb)/3
let na = v(xa.s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xb.s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xa.g5) - v(vdd)
let roof_b = v(xb.g5) - v(vdd)
dc vsup 3.3 3.6 0.01
let ia = i(va)/3
let ib = i(vb)/3
let na = v(xa.s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xb.s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xa.g5) - v(vdd)
let roof_b = v(xb.g5) - v(vdd)

* extremes over both halves, max(x, y) = (x + y + |x - y|) / 2
let iamax = (vecmax(ia) + vecmax(dc1.ia) + abs(vecmax(ia) - vecmax(dc1.ia)))/2
let iamin = (vecmin(ia) + vecmin(dc1.ia) - abs(vecmin(ia) - vecmin(dc1.ia)))/2
let ibmax = (vecmax(ib) + vecmax(dc1.ib) + abs(vecmax(ib) - vecmax(dc1.ib)))/2
let ibmin = (vecmin(ib) + vecmin(dc1.ib) - abs(vecmin(ib) - vecmin(dc1.ib)))/2
let namax = (vecmax(na) + vecmax(dc1.na) + abs(vecmax(na) - vecmax(dc1.na)))/2
let namin = (vecmin(na) + vecmin(dc1.na) - abs(vecmin(na) - vecmin(dc1.na)))/2
let nbmax = (vecmax(nb) + vecmax(dc1.nb) + abs(vecmax(nb) - vecmax(dc1.nb)))/2
let nbmin = (vecmin(nb) + vecmin(dc1.nb) - abs(vecmin(nb) - vecmin(dc1.nb)))/2
let roof_a_max = (vecmax(roof_a) + vecmax(dc1.roof_a) + abs(vecmax(roof_a) - vecmax(dc1.roof_a)))/2
let roof_b_max = (vecmax(roof_b) + vecmax(dc1.roof_b) + abs(vecmax(roof_b) - vecmax(dc1.roof_b)))/2

* working state over the whole sweep: current above 1 nA, V_DS5 near
* n U_T ln(K2/K1) with 1 < n < 2, and the gate of M6 at least 1 V below VDD
let ok_a = (iamin gt 1e-9) and (namin gt 1) and (namax lt 2) and (roof_a_max lt -1)
let ok_b = (ibmin gt 1e-9) and (nbmin gt 1) and (nbmax lt 2) and (roof_b_max lt -1)

* a cell out of its working state moves its crossing out of the upper half,
* which fails the measure that its figure uses; the crossing is not in the
* first step, where meas finds nothing
let gate_a = v(vdd) - 10*(1 - ok_a)
let gate_b = v(vdd) - 10*(1 - ok_b)
meas dc gate_a_v find v(vdd) when gate_a=3.405
meas dc gate_b_v find v(vdd) when gate_b=3.405
let ia_ref = ia[0] + 0*gate_a_v
let ib_ref = ib[0] + 0*gate_b_v

let line_a_pct_v = (iamax-iamin)/(ia_ref*0.6)*100
let line_b_pct_v = (ibmax-ibmin)/(ib_ref*0.6)*100
echo "line_a_pct_v = $&line_a_pct_v"
echo "line_b_pct_v = $&line_b_pct_v"
.endc

.end

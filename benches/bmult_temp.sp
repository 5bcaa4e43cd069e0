* bmult_temp: I_A and I_B of the beta-multipliers from -20 C to 80 C
* ============================================================================
* bmult_temp.sp   temperature sweep of bmult_a and bmult_b
* ============================================================================
* Each cell has three equal branches, so its current is a third of its own
* supply current. Neither cell has a start-up circuit, so the nodesets put
* both loops near their working point at 27 C, and the sweep runs from
* there up to 80 C and down to -20 C, so that every point starts from its
* neighbour. The loop can also hold a high state with the gate of M6 near
* VDD, which the checks below refuse. K2/K1 must equal m2/m1 of
* design/nanobias.toml.

va vdda 0 {vdd}
vb vddb 0 {vdd}
xa vdda 0 nba pba bmult_a
xb vddb 0 nbb pbb bmult_b

.nodeset v(nba)=0.62 v(pba)={vdd-0.7} v(xa.g5)=1.27 v(xa.s2)=0.048
.nodeset v(nbb)=0.66 v(pbb)={vdd-0.7} v(xb.g5)=1.12 v(xb.s2)=0.066

* the default reltol of 1e-3 leaves errors of a few 0.1 % in the loop
* current, which swamps the line figure
.options reltol=1e-5

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1

* K2/K1 of each cell
let ratio_a = 5
let ratio_b = 8

* two halves from 27 C, the lower one first, each with its currents and
* loop voltages
dc temp 27 -20 -1
let tdown = 27 - vector(length(v(vdda)))
let ia = -i(va)/3
let ib = -i(vb)/3
let na = v(xa.s2)/(8.617333e-5*(tdown + 273.15)*ln(ratio_a))
let nb = v(xb.s2)/(8.617333e-5*(tdown + 273.15)*ln(ratio_b))
let g5a = v(xa.g5)
let g5b = v(xb.g5)
dc temp 27 80 1
let tcel = 27 + vector(length(v(vdda)))
let ia = -i(va)/3
let ib = -i(vb)/3
let na = v(xa.s2)/(8.617333e-5*(tcel + 273.15)*ln(ratio_a))
let nb = v(xb.s2)/(8.617333e-5*(tcel + 273.15)*ln(ratio_b))
let g5a = v(xa.g5)
let g5b = v(xb.g5)

* extremes over both halves, max(x, y) = (x + y + |x - y|) / 2
let iamax = (vecmax(ia) + vecmax(dc1.ia) + abs(vecmax(ia) - vecmax(dc1.ia)))/2
let iamin = (vecmin(ia) + vecmin(dc1.ia) - abs(vecmin(ia) - vecmin(dc1.ia)))/2
let ibmax = (vecmax(ib) + vecmax(dc1.ib) + abs(vecmax(ib) - vecmax(dc1.ib)))/2
let ibmin = (vecmin(ib) + vecmin(dc1.ib) - abs(vecmin(ib) - vecmin(dc1.ib)))/2
let namax = (vecmax(na) + vecmax(dc1.na) + abs(vecmax(na) - vecmax(dc1.na)))/2
let namin = (vecmin(na) + vecmin(dc1.na) - abs(vecmin(na) - vecmin(dc1.na)))/2
let nbmax = (vecmax(nb) + vecmax(dc1.nb) + abs(vecmax(nb) - vecmax(dc1.nb)))/2
let nbmin = (vecmin(nb) + vecmin(dc1.nb) - abs(vecmin(nb) - vecmin(dc1.nb)))/2
let g5amax = (vecmax(g5a) + vecmax(dc1.g5a) + abs(vecmax(g5a) - vecmax(dc1.g5a)))/2
let g5bmax = (vecmax(g5b) + vecmax(dc1.g5b) + abs(vecmax(g5b) - vecmax(dc1.g5b)))/2
let ia_cold = dc1.ia[length(dc1.ia) - 1]
let ib_cold = dc1.ib[length(dc1.ib) - 1]
let ia_hot = ia[length(ia) - 1]
let ib_hot = ib[length(ib) - 1]

* working state: current above 1 nA, V_DS5 near n U_T ln(K2/K1) with
* 1 < n < 2, and the gate of M6 at least 1 V below VDD
let vmax = v(vdda)[0]
let ok_a = (iamin gt 1e-9) and (namin gt 1) and (namax lt 2) and (g5amax lt vmax - 1)
let ok_b = (ibmin gt 1e-9) and (nbmin gt 1) and (nbmax lt 2) and (g5bmax lt vmax - 1)

* a cell out of its working state moves its crossing out of the upper half,
* which fails the measure that every figure of that cell uses; the crossing
* is not in the first step, where meas finds nothing
let tgate_a = tcel - 1000*(1 - ok_a)
let tgate_b = tcel - 1000*(1 - ok_b)
meas dc gate_a find tcel when tgate_a=30.5
meas dc gate_b find tcel when tgate_b=30.5
let ia27 = ia[0] + 0*gate_a
let ib27 = ib[0] + 0*gate_b
let vds5a27 = v(xa.s2)[0] + 0*gate_a
let vds5b27 = v(xb.s2)[0] + 0*gate_b

let i_a_na = ia27*1e9
let i_b_na = ib27*1e9
let tc_a_ppm = (ia_hot-ia_cold)/abs(ia_hot-ia_cold)*(iamax-iamin)/(ia27*100)*1e6
let tc_b_ppm = (ib_hot-ib_cold)/abs(ib_hot-ib_cold)*(ibmax-ibmin)/(ib27*100)*1e6
let tc_gap_ppm = tc_b_ppm - tc_a_ppm
let vds5_a_mv = vds5a27*1e3
let vds5_b_mv = vds5b27*1e3
echo "i_a_na = $&i_a_na"
echo "i_b_na = $&i_b_na"
echo "tc_a_ppm = $&tc_a_ppm"
echo "tc_b_ppm = $&tc_b_ppm"
echo "tc_gap_ppm = $&tc_gap_ppm"
echo "vds5_a_mv = $&vds5_a_mv"
echo "vds5_b_mv = $&vds5_b_mv"
.endc

.end

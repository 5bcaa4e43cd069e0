* bmult_temp: I_A and I_B of the beta-multipliers from -20 C to 80 C
* ============================================================================
* bmult_temp.sp   temperature sweep of bmult_a and bmult_b
* ============================================================================
* Each cell has three equal branches, so its current is a third of its own
* supply current. Neither cell has a start-up circuit, so the nodesets put
* both loops near their working point before the sweep. The loop can also
* hold a high state with the gate of M6 near VDD, which the checks below
* refuse. K2/K1 must equal m2/m1 of design/nanobias.toml.

va vdda 0 {vdd}
vb vddb 0 {vdd}
xa vdda 0 nba pba bmult_a
xb vddb 0 nbb pbb bmult_b

.nodeset v(nba)=0.6 v(pba)={vdd-0.8} v(xa.g5)=0.9
.nodeset v(nbb)=0.6 v(pbb)={vdd-0.8} v(xb.g5)=0.9

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
dc temp -20 80 5

* K2/K1 of each cell
let ratio_a = 4
let ratio_b = 2

* currents and loop voltages
let tcel = -20 + 5*vector(length(v(vdda)))
let ia = -i(va)/3
let ib = -i(vb)/3
let vds5a = v(xa.s2)
let vds5b = v(xb.s2)
let g5a = v(xa.g5)
let g5b = v(xb.g5)
let ut = 8.617333e-5*(tcel+273.15)
let na = vds5a/(ut*ln(ratio_a))
let nb = vds5b/(ut*ln(ratio_b))

* box TC, signed by the slope
meas dc iamax max ia
meas dc iamin min ia
meas dc ibmax max ib
meas dc ibmin min ib
meas dc ia_cold find ia at=-20
meas dc ia_hot find ia at=80
meas dc ib_cold find ib at=-20
meas dc ib_hot find ib at=80
meas dc namin min na
meas dc namax max na
meas dc nbmin min nb
meas dc nbmax max nb
meas dc g5amax max g5a
meas dc g5bmax max g5b

* working state: current above 1 nA, V_DS5 near n U_T ln(K2/K1) with
* 1 < n < 2, and the gate of M6 at least 1 V below VDD
let vmax = v(vdda)[0]
let ok_a = (iamin gt 1e-9) and (namin gt 1) and (namax lt 2) and (g5amax lt vmax - 1)
let ok_b = (ibmin gt 1e-9) and (nbmin gt 1) and (nbmax lt 2) and (g5bmax lt vmax - 1)

* a cell out of its working state moves its 27 C crossing out of the sweep,
* which fails the measure that every figure of that cell uses
let tgate_a = tcel - 1000*(1 - ok_a)
let tgate_b = tcel - 1000*(1 - ok_b)
meas dc ia27 find ia when tgate_a=27
meas dc ib27 find ib when tgate_b=27
meas dc vds5a27 find vds5a when tgate_a=27
meas dc vds5b27 find vds5b when tgate_b=27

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

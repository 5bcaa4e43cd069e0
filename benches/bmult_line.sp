* bmult_line: I_A and I_B of the beta-multipliers from 3.0 V to 3.6 V
* ============================================================================
* bmult_line.sp   supply sweep of bmult_a and bmult_b
* ============================================================================
* Each cell's current is a third of its own supply current, read through a
* zero-volt source. The nodesets put both loops near their working point.

vsup vdd 0 {vdd}
va vdd vdda 0
vb vdd vddb 0
xa vdda 0 nba pba bmult_a
xb vddb 0 nbb pbb bmult_b

.nodeset v(nba)=0.6 v(pba)=2.5 v(xa.g5)=0.9
.nodeset v(nbb)=0.6 v(pbb)=2.5 v(xb.g5)=0.9

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
dc vsup 3.0 3.6 0.05

let ia = i(va)/3
let ib = i(vb)/3
meas dc ia33 find ia at=3.3
meas dc ib33 find ib at=3.3
meas dc iamax max ia
meas dc iamin min ia
meas dc ibmax max ib
meas dc ibmin min ib

* a current below 1 nA anywhere in the sweep fails the measure
let gate_a = v(vdd) - 10*(iamin lt 1e-9)
let gate_b = v(vdd) - 10*(ibmin lt 1e-9)
meas dc ia_ref find ia when gate_a=3.3
meas dc ib_ref find ib when gate_b=3.3

let line_a_pct_v = (iamax-iamin)/(ia_ref*0.6)*100
let line_b_pct_v = (ibmax-ibmin)/(ib_ref*0.6)*100
echo "line_a_pct_v = $&line_a_pct_v"
echo "line_b_pct_v = $&line_b_pct_v"
.endc

.end

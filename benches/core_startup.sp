* core_startup: settling of the IREFN and IREFP currents after a supply ramp
* ============================================================================
* core_startup.sp   start-up transient of iref_core
* ============================================================================
* The supply rises from 0 V to VDD in ramp (10 us unless signoff sets it),
* and the IREFN and IREFP loads rise with it in proportion, to VDD - 1.0 V
* and 1.0 V, so that no output junction is forward biased while VDD is
* low. Each output current is read through a zero-volt source.
*
* The transient starts from 0 V on every node (uic), and the nodesets are
* set to 0 V before it, so none reaches it. Its final value is the mean
* over the last 50 us, because single points at the end carry numerical
* ringing. The settling time is the last time the output lies 1 % or more
* from that final value, counted from the start of the ramp;
* tsettle_ramp_*_us counts it from the ramp's end. The transient runs
* 1.5 ms past the ramp.
*
* An operating point with the nodesets comes first, at VDD. It is reached
* from 27 C by a temperature sweep, as in core_dc, because none was found
* at ss, -20 C and 3.0 V from the nodesets alone. The sources are constant
* pwl waveforms there and take their ramps by alter before the transient.
* K2/K1 must equal m2/m1 of design/nanobias.toml.

.param ramp = 10u
vramp ramp 0 {ramp}
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vloadn loadn 0 pwl(0 {vdd-1} 1 {vdd-1})
vsensen loadn irefn 0
vloadp loadp 0 pwl(0 1 1 1)
vsensep irefp loadp 0
xdut vdd 0 irefn irefp iref_core

* ngspice copies nodesets into the starting point of a uic transient, so
* each one is scaled by guess, which is set to 0 before the transient.
.param guess = 1
.nodeset v(xdut.a_s2)={guess*0.050} v(xdut.a_g5)={guess*1.28} v(xdut.a_nbias)={guess*0.572} v(xdut.a_su)=0
.nodeset v(xdut.a_pbias)={guess*(vdd-0.629)} v(xdut.a_pcas)={guess*(vdd-1.652)}
.nodeset v(xdut.b_s2)={guess*0.070} v(xdut.b_g5)={guess*1.12} v(xdut.b_nbias)={guess*0.606} v(xdut.b_su)=0
.nodeset v(xdut.b_pbias)={guess*(vdd-0.628)} v(xdut.b_pcas)={guess*(vdd-1.649)}
.nodeset v(xdut.x)={guess*1.654} v(xdut.xm)={guess*0.836} v(xdut.sb)={guess*1.806} v(xdut.sbm)={guess*0.903}
.nodeset v(xdut.y)={guess*(vdd-1.972)} v(xdut.ym)={guess*(vdd-0.907)}

* a tighter reltol fails to converge below about 5 C at ss; cshunt puts
* 0.1 fF on every node, because on the schematic the node between MP1 and
* its cascode holds almost no charge and the step control stalls there
* during some ramps; gear integration, because the trapezoidal rule rings
* from point to point after the start-up kick's fast edge
.options reltol=1e-3 cshunt=1e-16 method=gear

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1

* K2/K1 of each loop
let ratio_a = 5
let ratio_b = 8

* operating point from 27 C to the corner's temperature, which .temp sets
let tcorner = $temp
let tstep = 1 - 2*(tcorner lt 27)
let tstart = 27 - 2*tstep
dc temp $&tstart $&tcorner $&tstep
let last = length(v(vdd)) - 1
let vfinal = v(vdd)[last]
let nfinal = vfinal - 1
let tramp = v(ramp)[last]
let tstop = tramp + 1.5m
let tfrom = tstop - 50u
let op_n = i(vsensen)[last]
let op_p = i(vsensep)[last]
let ut = 8.617333e-5*(tcorner + 273.15)
let op_na = v(xdut.a_s2)[last]/(ut*ln(ratio_a))
let op_nb = v(xdut.b_s2)[last]/(ut*ln(ratio_b))
let op_ok_a = (op_na gt 1) and (op_na lt 2) and (v(xdut.a_g5)[last] lt vfinal - 1)
let op_ok_b = (op_nb gt 1) and (op_nb lt 2) and (v(xdut.b_g5)[last] lt vfinal - 1)

* supply ramp, then the transient from 0 V
* with the nodesets at 0 V uic starts every node at 0 V; reset keeps the
* plots and rebuilds the circuit, so the ramps are set after it
alterparam guess = 0
reset
alter @vsup[pwl] = [ 0 0 $&tramp $&vfinal ]
alter @vloadn[pwl] = [ 0 0 $&tramp $&nfinal ]
alter @vloadp[pwl] = [ 0 0 $&tramp 1 ]
tran 0.1u $&tstop 0 1u uic

* final values and loop voltages over the last 50 us
meas tran final_n avg i(vsensen) from=$&dc1.tfrom to=$&dc1.tstop
meas tran final_p avg i(vsensep) from=$&dc1.tfrom to=$&dc1.tstop
meas tran end_s2_a avg v(xdut.a_s2) from=$&dc1.tfrom to=$&dc1.tstop
meas tran end_s2_b avg v(xdut.b_s2) from=$&dc1.tfrom to=$&dc1.tstop
meas tran end_g5_a avg v(xdut.a_g5) from=$&dc1.tfrom to=$&dc1.tstop
meas tran end_g5_b avg v(xdut.b_g5) from=$&dc1.tfrom to=$&dc1.tstop

* each loop in its working window at the operating point and at the end,
* and each final value at 50 nA or more and within 1 % of the operating point
let end_na = end_s2_a/(dc1.ut*ln(ratio_a))
let end_nb = end_s2_b/(dc1.ut*ln(ratio_b))
let roof = dc1.vfinal - 1
let ok_a = dc1.op_ok_a and (end_na gt 1) and (end_na lt 2) and (end_g5_a lt roof)
let ok_b = dc1.op_ok_b and (end_nb gt 1) and (end_nb lt 2) and (end_g5_b lt roof)
let ok_n = (final_n ge 50e-9) and (abs(final_n/dc1.op_n - 1) le 0.01)
let ok_p = (final_p ge 50e-9) and (abs(final_p/dc1.op_p - 1) le 0.01)

* a failed check keeps its gate vector below the crossing, which fails the
* measure that the figure uses; the crossing is not in the first step,
* where meas finds nothing
let sweep = time/dc1.tstop
let gate_vec_a = sweep - 10*(1 - ok_a)
let gate_vec_b = sweep - 10*(1 - ok_b)
let gate_vec_n = sweep - 10*(1 - ok_n)
let gate_vec_p = sweep - 10*(1 - ok_p)
meas tran gate_a when gate_vec_a=0.75
meas tran gate_b when gate_vec_b=0.75
meas tran gate_n when gate_vec_n=0.75
meas tran gate_p when gate_vec_p=0.75

* last time outside 1 % of the final value
let error_n = abs(i(vsensen)/final_n - 1)
let error_p = abs(i(vsensep)/final_p - 1)
meas tran settle_n when error_n=0.01 cross=last
meas tran settle_p when error_p=0.01 cross=last

let loops = 0*gate_a + 0*gate_b + 0*ok_a + 0*ok_b
let tsettle_n_us = settle_n*1e6 + loops + 0*gate_n + 0*ok_n
let tsettle_p_us = settle_p*1e6 + loops + 0*gate_p + 0*ok_p
let tsettle_ramp_n_us = tsettle_n_us - dc1.tramp*1e6
let tsettle_ramp_p_us = tsettle_p_us - dc1.tramp*1e6
echo "tsettle_n_us = $&tsettle_n_us"
echo "tsettle_p_us = $&tsettle_p_us"
echo "tsettle_ramp_n_us = $&tsettle_ramp_n_us"
echo "tsettle_ramp_p_us = $&tsettle_ramp_p_us"
.endc

.end

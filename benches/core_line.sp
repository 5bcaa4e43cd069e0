* core_line: IREFN and IREFP currents of iref_core from 3.0 V to 3.6 V
* ============================================================================
* core_line.sp   supply sweep of iref_core
* ============================================================================
* IREFN is held 1.0 V below the swept supply and IREFP at 1.0 V, and each
* output current is read through a zero-volt source. The nodesets put the
* core near its working point at 3.3 V, and the sweep runs from there down
* to 3.0 V and up to 3.6 V, so that every point starts from its neighbour.
* Both loops must hold their working window over the whole sweep. K2/K1
* must equal m2/m1 of design/nanobias.toml.

vsup vdd 0 3.3
vloadn vdd loadn 1
vsensen loadn irefn 0
vloadp loadp 0 1
vsensep irefp loadp 0
xdut vdd 0 irefn irefp iref_core

* the corner's temperature, for U_T
btemp tcel 0 v = temper

.nodeset v(xdut.a_s2)=0.050 v(xdut.a_g5)=1.28 v(xdut.a_nbias)=0.572 v(xdut.a_su)=0
.nodeset v(xdut.a_pbias)=2.671 v(xdut.a_pcas)=1.648
.nodeset v(xdut.b_s2)=0.070 v(xdut.b_g5)=1.12 v(xdut.b_nbias)=0.606 v(xdut.b_su)=0
.nodeset v(xdut.b_pbias)=2.672 v(xdut.b_pcas)=1.651
.nodeset v(xdut.x)=1.654 v(xdut.xm)=0.836 v(xdut.sb)=1.806 v(xdut.sbm)=0.903
.nodeset v(xdut.y)=1.328 v(xdut.ym)=2.393

* a tighter reltol fails to converge below about 5 C at ss
.options reltol=1e-3

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1

* K2/K1 of each loop
let ratio_a = 5
let ratio_b = 8

* two halves from 3.3 V, the lower one first, each with its output
* currents and loop voltages
dc vsup 3.3 3.0 -0.01
let in = i(vsensen)
let ip = i(vsensep)
let na = v(xdut.a_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xdut.a_g5) - v(vdd)
let roof_b = v(xdut.b_g5) - v(vdd)
dc vsup 3.3 3.6 0.01
let in = i(vsensen)
let ip = i(vsensep)
let na = v(xdut.a_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xdut.a_g5) - v(vdd)
let roof_b = v(xdut.b_g5) - v(vdd)

* extremes over both halves, max(x, y) = (x + y + |x - y|) / 2
let inmax = (vecmax(in) + vecmax(dc1.in) + abs(vecmax(in) - vecmax(dc1.in)))/2
let inmin = (vecmin(in) + vecmin(dc1.in) - abs(vecmin(in) - vecmin(dc1.in)))/2
let ipmax = (vecmax(ip) + vecmax(dc1.ip) + abs(vecmax(ip) - vecmax(dc1.ip)))/2
let ipmin = (vecmin(ip) + vecmin(dc1.ip) - abs(vecmin(ip) - vecmin(dc1.ip)))/2
let namax = (vecmax(na) + vecmax(dc1.na) + abs(vecmax(na) - vecmax(dc1.na)))/2
let namin = (vecmin(na) + vecmin(dc1.na) - abs(vecmin(na) - vecmin(dc1.na)))/2
let nbmax = (vecmax(nb) + vecmax(dc1.nb) + abs(vecmax(nb) - vecmax(dc1.nb)))/2
let nbmin = (vecmin(nb) + vecmin(dc1.nb) - abs(vecmin(nb) - vecmin(dc1.nb)))/2
let roof_a_max = (vecmax(roof_a) + vecmax(dc1.roof_a) + abs(vecmax(roof_a) - vecmax(dc1.roof_a)))/2
let roof_b_max = (vecmax(roof_b) + vecmax(dc1.roof_b) + abs(vecmax(roof_b) - vecmax(dc1.roof_b)))/2

* working state over the whole sweep: V_DS5 near n U_T ln(K2/K1) with
* 1 < n < 2, and the gate of M6 at least 1 V below VDD
let ok_a = (namin gt 1) and (namax lt 2) and (roof_a_max lt -1)
let ok_b = (nbmin gt 1) and (nbmax lt 2) and (roof_b_max lt -1)

* each output at half its nominal 100 nA or more. At ss the dc solver can
* return both loops in their windows with the subtraction collapsed, and a
* transient started from that point at ss_cold reached 93.3 nA within 1 ms
* (review of f975922), so the gate keeps out an unstable solution
let ok_out = (inmin ge 50e-9) and (ipmin ge 50e-9)

* a failed check moves its crossing out of the upper half, which fails
* the measure that every figure uses; the crossing is not in the first
* step, where meas finds nothing
let gate_a = v(vdd) - 10*(1 - ok_a)
let gate_b = v(vdd) - 10*(1 - ok_b)
let gate_out = v(vdd) - 10*(1 - ok_out)
meas dc gate_a_v find v(vdd) when gate_a=3.405
meas dc gate_b_v find v(vdd) when gate_b=3.405
meas dc gate_out_v find v(vdd) when gate_out=3.405
let gates = 0*gate_a_v + 0*gate_b_v + 0*gate_out_v + 0*ok_a + 0*ok_b + 0*ok_out
let in_ref = in[0] + gates
let ip_ref = ip[0] + gates

let line_n_pct_v = (inmax-inmin)/(in_ref*0.6)*100
let line_p_pct_v = (ipmax-ipmin)/(ip_ref*0.6)*100
echo "line_n_pct_v = $&line_n_pct_v"
echo "line_p_pct_v = $&line_p_pct_v"
.endc

.end

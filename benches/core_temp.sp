* core_temp: box TC of the IREFN and IREFP currents from -20 C to 80 C
* ============================================================================
* core_temp.sp   temperature sweep of iref_core
* ============================================================================
* IREFN is held at VDD - 1.0 V and IREFP at 1.0 V, and each output current
* is read through a zero-volt source. The nodesets put the core near its
* working point at 27 C, and the sweep runs from there up to 80 C and down
* to -20 C, so that every point starts from its neighbour. Both loops must
* hold their working window over the whole sweep. K2/K1 must equal m2/m1 of
* design/nanobias.toml.

vsup vdd 0 {vdd}
vloadn loadn 0 {vdd-1}
vsensen loadn irefn 0
vloadp loadp 0 1
vsensep irefp loadp 0
xdut vdd 0 irefn irefp iref_core

.nodeset v(xdut.a_s2)=0.050 v(xdut.a_g5)=1.28 v(xdut.a_nbias)=0.572 v(xdut.a_su)=0
.nodeset v(xdut.a_pbias)={vdd-0.629} v(xdut.a_pcas)={vdd-1.652}
.nodeset v(xdut.b_s2)=0.070 v(xdut.b_g5)=1.12 v(xdut.b_nbias)=0.606 v(xdut.b_su)=0
.nodeset v(xdut.b_pbias)={vdd-0.628} v(xdut.b_pcas)={vdd-1.649}
.nodeset v(xdut.x)=1.654 v(xdut.xm)=0.836 v(xdut.sb)=1.806 v(xdut.sbm)=0.903
.nodeset v(xdut.y)={vdd-1.972} v(xdut.ym)={vdd-0.907}

* a tighter reltol fails to converge below about 5 C at ss
.options reltol=1e-3

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1

* K2/K1 of each loop
let ratio_a = 5
let ratio_b = 8

* two halves from 27 C, the lower one first, each with its output currents
* and loop voltages
dc temp 27 -20 -1
let tdown = 27 - vector(length(v(vdd)))
let in = i(vsensen)
let ip = i(vsensep)
let na = v(xdut.a_s2)/(8.617333e-5*(tdown + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(tdown + 273.15)*ln(ratio_b))
let g5a = v(xdut.a_g5)
let g5b = v(xdut.b_g5)
dc temp 27 80 1
let tcel = 27 + vector(length(v(vdd)))
let in = i(vsensen)
let ip = i(vsensep)
let na = v(xdut.a_s2)/(8.617333e-5*(tcel + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(tcel + 273.15)*ln(ratio_b))
let g5a = v(xdut.a_g5)
let g5b = v(xdut.b_g5)

* extremes over both halves, max(x, y) = (x + y + |x - y|) / 2
let inmax = (vecmax(in) + vecmax(dc1.in) + abs(vecmax(in) - vecmax(dc1.in)))/2
let inmin = (vecmin(in) + vecmin(dc1.in) - abs(vecmin(in) - vecmin(dc1.in)))/2
let ipmax = (vecmax(ip) + vecmax(dc1.ip) + abs(vecmax(ip) - vecmax(dc1.ip)))/2
let ipmin = (vecmin(ip) + vecmin(dc1.ip) - abs(vecmin(ip) - vecmin(dc1.ip)))/2
let namax = (vecmax(na) + vecmax(dc1.na) + abs(vecmax(na) - vecmax(dc1.na)))/2
let namin = (vecmin(na) + vecmin(dc1.na) - abs(vecmin(na) - vecmin(dc1.na)))/2
let nbmax = (vecmax(nb) + vecmax(dc1.nb) + abs(vecmax(nb) - vecmax(dc1.nb)))/2
let nbmin = (vecmin(nb) + vecmin(dc1.nb) - abs(vecmin(nb) - vecmin(dc1.nb)))/2
let g5amax = (vecmax(g5a) + vecmax(dc1.g5a) + abs(vecmax(g5a) - vecmax(dc1.g5a)))/2
let g5bmax = (vecmax(g5b) + vecmax(dc1.g5b) + abs(vecmax(g5b) - vecmax(dc1.g5b)))/2
let in_cold = dc1.in[length(dc1.in) - 1]
let ip_cold = dc1.ip[length(dc1.ip) - 1]
let in_hot = in[length(in) - 1]
let ip_hot = ip[length(ip) - 1]

* working state: V_DS5 near n U_T ln(K2/K1) with 1 < n < 2, and the gate
* of M6 at least 1 V below VDD
let roof = v(vdd)[0] - 1
let ok_a = (namin gt 1) and (namax lt 2) and (g5amax lt roof)
let ok_b = (nbmin gt 1) and (nbmax lt 2) and (g5bmax lt roof)

* each output at half its nominal 100 nA or more. At ss the dc solver can
* return both loops in their windows with the subtraction collapsed, and a
* transient started from that point at ss_cold reached 93.3 nA within 1 ms
* (review of f975922), so the gate keeps out an unstable solution
let ok_out = (inmin ge 50e-9) and (ipmin ge 50e-9)

* a failed check moves its crossing out of the upper half, which fails
* the measure that every figure uses; the crossing is not in the first
* step, where meas finds nothing
let tgate_a = tcel - 1000*(1 - ok_a)
let tgate_b = tcel - 1000*(1 - ok_b)
let tgate_out = tcel - 1000*(1 - ok_out)
meas dc gate_a find tcel when tgate_a=30.5
meas dc gate_b find tcel when tgate_b=30.5
meas dc gate_out find tcel when tgate_out=30.5
let gates = 0*gate_a + 0*gate_b + 0*gate_out + 0*ok_a + 0*ok_b + 0*ok_out
let in27 = in[0] + gates
let ip27 = ip[0] + gates

let tc_n_ppm = (in_hot-in_cold)/abs(in_hot-in_cold)*(inmax-inmin)/(in27*100)*1e6
let tc_p_ppm = (ip_hot-ip_cold)/abs(ip_hot-ip_cold)*(ipmax-ipmin)/(ip27*100)*1e6
echo "tc_n_ppm = $&tc_n_ppm"
echo "tc_p_ppm = $&tc_p_ppm"
.endc

.end

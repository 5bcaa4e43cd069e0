* core_dc: output currents, supply and start-up current of iref_core
* ============================================================================
* core_dc.sp   operating point of iref_core at the corner
* ============================================================================
* IREFN is held at VDD - 1.0 V and IREFP at 1.0 V, and every current is read
* through a zero-volt source. The supply current is the VDD pin's alone.
*
* No operating point at ss, -20 C and 3.0 V was found from the nodesets, so
* the nodesets place the core near 27 C and a temperature sweep carries it
* to the corner, each point starting from its neighbour. The sweep starts
* two degrees on the far side of 27 C, so that it holds at least three
* points and the gate's crossing lies past the first step, where meas finds
* nothing.
*
* The start-up current is read in a second sweep with each inverter output
* (a_su, b_su) held at 0 V through 1 ohm. The pull-up then passes its whole
* current into that source while the pull-down has no voltage across it,
* which bounds the current after start from above. K2/K1 must equal m2/m1
* of design/nanobias.toml.

vsup vdd 0 {vdd}
vsense vdd vddcore 0
vloadn loadn 0 {vdd-1}
vsensen loadn irefn 0
vloadp loadp 0 1
vsensep irefp loadp 0
xdut vddcore 0 irefn irefp iref_core

* start-up probes, open in the first sweep
vforcea xdut.a_su forcea 0
rforcea forcea 0 1e15
vforceb xdut.b_su forceb 0
rforceb forceb 0 1e15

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

* from 27 C to the corner's temperature, which .temp sets, open and then
* with the start-up outputs held
let tcorner = $temp
let tstep = 1 - 2*(tcorner lt 27)
let tstart = 27 - 2*tstep
dc temp $&tstart $&tcorner $&tstep
alter rforcea = 1
alter rforceb = 1
dc temp $&tstart $&tcorner $&tstep

* working state in both sweeps at the corner: V_DS5 near n U_T ln(K2/K1)
* with 1 < n < 2, and the gate of M6 at least 1 V below VDD
let last = length(v(vdd)) - 1
let ut_ln_a = 8.617333e-5*(tcorner + 273.15)*ln(ratio_a)
let ut_ln_b = 8.617333e-5*(tcorner + 273.15)*ln(ratio_b)
let na = v(xdut.a_s2)[last]/ut_ln_a
let nb = v(xdut.b_s2)[last]/ut_ln_b
let na_open = dc1.v(xdut.a_s2)[last]/ut_ln_a
let nb_open = dc1.v(xdut.b_s2)[last]/ut_ln_b
let roof = v(vdd)[last] - 1
let ok_a = (na gt 1) and (na lt 2) and (na_open gt 1) and (na_open lt 2)
let ok_a = ok_a and (v(xdut.a_g5)[last] lt roof) and (dc1.v(xdut.a_g5)[last] lt roof)
let ok_b = (nb gt 1) and (nb lt 2) and (nb_open gt 1) and (nb_open lt 2)
let ok_b = ok_b and (v(xdut.b_g5)[last] lt roof) and (dc1.v(xdut.b_g5)[last] lt roof)

* each output at half its nominal 100 nA or more. At ss the dc solver can
* return both loops in their windows with the subtraction collapsed, and a
* transient started from that point at ss_cold reached 93.3 nA within 1 ms
* (review of f975922), so the gate keeps out an unstable solution
let ok_out = (dc1.i(vsensen)[last] ge 50e-9) and (dc1.i(vsensep)[last] ge 50e-9)

* a failed check keeps its gate vector below the crossing, which fails the
* measure that every figure uses
let sweep = vector(length(v(vdd)))/last
let gate_vec_a = sweep - 10*(1 - ok_a)
let gate_vec_b = sweep - 10*(1 - ok_b)
let gate_vec_out = sweep - 10*(1 - ok_out)
meas dc gate_a when gate_vec_a=0.75
meas dc gate_b when gate_vec_b=0.75
meas dc gate_out when gate_vec_out=0.75
let gates = 0*gate_a + 0*gate_b + 0*gate_out + 0*ok_a + 0*ok_b + 0*ok_out

let iout_n_na = dc1.i(vsensen)[last]*1e9 + gates
let iout_p_na = dc1.i(vsensep)[last]*1e9 + gates
let isupply_ua = dc1.i(vsense)[last]*1e6 + gates
let startup_a_na = i(vforcea)[last]*1e9 + gates
let startup_b_na = i(vforceb)[last]*1e9 + gates
let startup_na = startup_a_na + startup_b_na
echo "iout_n_na = $&iout_n_na"
echo "iout_p_na = $&iout_p_na"
echo "isupply_ua = $&isupply_ua"
echo "startup_a_na = $&startup_a_na"
echo "startup_b_na = $&startup_b_na"
echo "startup_na = $&startup_na"
.endc

.end

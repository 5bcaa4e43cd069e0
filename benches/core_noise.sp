* core_noise: integrated output noise of IREFN and IREFP, 10 Hz to 100 kHz
* ============================================================================
* core_noise.sp   noise of the iref_core outputs
* ============================================================================
* IREFN is held at VDD - 1.0 V and IREFP at 1.0 V, and a CCVS of 1 V/nA
* on each output's zero-volt source turns its current noise into a voltage,
* so the integrated noise reads in nA rms. The supply is the
* noise input only because .noise asks for one.
*
* The noise analysis finds its own operating point from the nodesets. A
* three-point sweep of an unconnected source takes the same path first and
* is checked: both loops in their working window and each output at half
* its nominal 100 nA or more. At ss, -20 C and 3.0 V that path ends in a
* state with both outputs below 5 nA, which the check refuses. K2/K1 must
* equal m2/m1 of design/nanobias.toml.

vsup vdd 0 {vdd} ac 1
vloadn loadn 0 {vdd-1}
vsensen loadn irefn 0
vloadp loadp 0 1
vsensep irefp loadp 0
xdut vdd 0 irefn irefp iref_core

* transresistances, 1 V per nA
hnoisen noisen 0 vsensen 1e9
hnoisep noisep 0 vsensep 1e9

* an unconnected source to sweep
vcheck check 0 0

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

* operating point by the noise analysis's own path, at the corner
dc vcheck 0 1 0.5
let tcorner = $temp
let ut = 8.617333e-5*(tcorner + 273.15)
let na = v(xdut.a_s2)[0]/(ut*ln(ratio_a))
let nb = v(xdut.b_s2)[0]/(ut*ln(ratio_b))
let roof = v(vdd)[0] - 1
let ok_a = (na gt 1) and (na lt 2) and (v(xdut.a_g5)[0] lt roof)
let ok_b = (nb gt 1) and (nb lt 2) and (v(xdut.b_g5)[0] lt roof)
let ok_out = (i(vsensen)[0] ge 50e-9) and (i(vsensep)[0] ge 50e-9)

* a failed check keeps its gate vector below the crossing, which fails the
* measure that both figures use; the crossing is not in the first step,
* where meas finds nothing
let gate_vec_a = v(check) - 10*(1 - ok_a)
let gate_vec_b = v(check) - 10*(1 - ok_b)
let gate_vec_out = v(check) - 10*(1 - ok_out)
meas dc gate_a when gate_vec_a=0.75
meas dc gate_b when gate_vec_b=0.75
meas dc gate_out when gate_vec_out=0.75
let gates = 0*gate_a + 0*gate_b + 0*gate_out + 0*ok_a + 0*ok_b + 0*ok_out

noise v(noisen) vsup dec 20 10 100k
let inoise_n_na = onoise_total + dc1.gates
echo "inoise_n_na = $&inoise_n_na"
noise v(noisep) vsup dec 20 10 100k
let inoise_p_na = onoise_total + dc1.gates
echo "inoise_p_na = $&inoise_p_na"
.endc

.end

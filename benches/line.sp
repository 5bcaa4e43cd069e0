* line: line sensitivity of every iref_top output from 3.0 V to 3.6 V
* ============================================================================
* line.sp   supply sweep of iref_top
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, loads and device under test
* ----------------------------------------------------------------------------
* The sweep sets the supply, so the corner's vdd only places the source
* until the sweep starts. The sink loads stay 1.0 V below the swept supply.

vsup vdd 0 {vdd}
vloadsrc loadsrc 0 1
vloadsnk vdd loadsnk 1
visrc1 isrc1 loadsrc 0
visrc2 isrc2 loadsrc 0
visrc3 isrc3 loadsrc 0
visrc4 isrc4 loadsrc 0
visnk1 loadsnk isnk1 0
visnk2 loadsnk isnk2 0
visnk3 loadsnk isnk3 0
visnk4 loadsnk isnk4 0
xdut vdd 0 isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 iref_top

* the corner's temperature, for U_T
btemp tcel 0 v = temper

* ----------------------------------------------------------------------------
* Nodesets near the working point at 3.3 V, where the sweep starts
* ----------------------------------------------------------------------------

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
set outputs = ( isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 )

* K2/K1 of each loop, which must equal m2/m1 of design/nanobias.toml
let ratio_a = 5
let ratio_b = 8

* ----------------------------------------------------------------------------
* Sweep in two halves from 3.3 V
* ----------------------------------------------------------------------------
* The lower half runs first and the upper half second, so that every point
* starts from its neighbour at the working point.

dc vsup 3.3 3.0 -0.01
let na = v(xdut.a_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xdut.a_g5) - v(vdd)
let roof_b = v(xdut.b_g5) - v(vdd)
foreach out $outputs
  let i_{$out} = i(v{$out})
end

dc vsup 3.3 3.6 0.01
let na = v(xdut.a_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_a))
let nb = v(xdut.b_s2)/(8.617333e-5*(v(tcel) + 273.15)*ln(ratio_b))
let roof_a = v(xdut.a_g5) - v(vdd)
let roof_b = v(xdut.b_g5) - v(vdd)
foreach out $outputs
  let i_{$out} = i(v{$out})
end

* ----------------------------------------------------------------------------
* Extremes over both halves
* ----------------------------------------------------------------------------
* max(x, y) = (x + y + |x - y|)/2 and min(x, y) = (x + y - |x - y|)/2

let namax = (vecmax(na) + vecmax(dc1.na) + abs(vecmax(na) - vecmax(dc1.na)))/2
let namin = (vecmin(na) + vecmin(dc1.na) - abs(vecmin(na) - vecmin(dc1.na)))/2
let nbmax = (vecmax(nb) + vecmax(dc1.nb) + abs(vecmax(nb) - vecmax(dc1.nb)))/2
let nbmin = (vecmin(nb) + vecmin(dc1.nb) - abs(vecmin(nb) - vecmin(dc1.nb)))/2
let roof_a_max = (vecmax(roof_a) + vecmax(dc1.roof_a) + abs(vecmax(roof_a) - vecmax(dc1.roof_a)))/2
let roof_b_max = (vecmax(roof_b) + vecmax(dc1.roof_b) + abs(vecmax(roof_b) - vecmax(dc1.roof_b)))/2
foreach out $outputs
  let up = i_{$out}
  let down = dc1.i_{$out}
  let max_{$out} = (vecmax(up) + vecmax(down) + abs(vecmax(up) - vecmax(down)))/2
  let min_{$out} = (vecmin(up) + vecmin(down) - abs(vecmin(up) - vecmin(down)))/2
end

* ----------------------------------------------------------------------------
* Working window and output floor over the whole sweep
* ----------------------------------------------------------------------------

* V_DS5 near n U_T ln(K2/K1) with 1 < n < 2, and the gate of M6 at least
* 1 V below VDD
let ok_a = (namin gt 1) and (namax lt 2) and (roof_a_max lt -1)
let ok_b = (nbmin gt 1) and (nbmax lt 2) and (roof_b_max lt -1)

* each output at half its nominal 100 nA or more. At ss the dc solver can
* return both loops in their windows with the subtraction collapsed, and a
* transient started from that point at ss_cold reached 93.3 nA within 1 ms
* (review of f975922), so the gate keeps out an unstable solution
let ok_out = 1
foreach out $outputs
  let ok_out = ok_out and (min_{$out} ge 50e-9)
end

* a failed check moves its crossing out of the upper half, so the measure
* that every figure uses fails; the crossing is not in the first step,
* where meas finds nothing
let gate_a = v(vdd) - 10*(1 - ok_a)
let gate_b = v(vdd) - 10*(1 - ok_b)
let gate_out = v(vdd) - 10*(1 - ok_out)
meas dc gate_a_v find v(vdd) when gate_a=3.405
meas dc gate_b_v find v(vdd) when gate_b=3.405
meas dc gate_out_v find v(vdd) when gate_out=3.405
let gates = 0*gate_a_v + 0*gate_b_v + 0*gate_out_v + 0*ok_a + 0*ok_b + 0*ok_out

* ----------------------------------------------------------------------------
* Line sensitivity of each output, unsigned
* ----------------------------------------------------------------------------

foreach out $outputs
  unlet line_pct_v
  let line_pct_v = (max_{$out} - min_{$out})/(i_{$out}[0]*0.6)*100 + gates
  echo "line_pct_v = $&line_pct_v"
end
.endc

.end

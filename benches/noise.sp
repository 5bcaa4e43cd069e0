* noise: integrated noise of every iref_top output, 10 Hz to 100 kHz
* ============================================================================
* noise.sp   output noise of iref_top
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, loads and device under test
* ----------------------------------------------------------------------------
* The supply is the noise input only because .noise asks for one.

vsup vdd 0 {vdd} ac 1
vloadsrc loadsrc 0 1
vloadsnk loadsnk 0 {vdd-1}
visrc1 isrc1 loadsrc 0
visrc2 isrc2 loadsrc 0
visrc3 isrc3 loadsrc 0
visrc4 isrc4 loadsrc 0
visnk1 loadsnk isnk1 0
visnk2 loadsnk isnk2 0
visnk3 loadsnk isnk3 0
visnk4 loadsnk isnk4 0
xdut vdd 0 isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 iref_top

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Each output's current noise becomes a voltage on a transresistance of
* 1 V/nA, so the integrated noise reads in nA rms.

hisrc1 noise_isrc1 0 visrc1 1e9
hisrc2 noise_isrc2 0 visrc2 1e9
hisrc3 noise_isrc3 0 visrc3 1e9
hisrc4 noise_isrc4 0 visrc4 1e9
hisnk1 noise_isnk1 0 visnk1 1e9
hisnk2 noise_isnk2 0 visnk2 1e9
hisnk3 noise_isnk3 0 visnk3 1e9
hisnk4 noise_isnk4 0 visnk4 1e9

* an unconnected source to sweep
vcheck check 0 0

* ----------------------------------------------------------------------------
* Nodesets near the working point at 27 C
* ----------------------------------------------------------------------------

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
set outputs = ( isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 )

* K2/K1 of each loop, which must equal m2/m1 of design/nanobias.toml
let ratio_a = 5
let ratio_b = 8

* ----------------------------------------------------------------------------
* Operating point by the noise analysis's own path
* ----------------------------------------------------------------------------
* .noise finds its operating point from the nodesets at the corner, and a
* sweep of the unconnected source takes the same path first so that the
* point can be checked. At ss, -20 C and 3.0 V Newton fails from the
* nodesets, and the default transient operating point of 10 us ends with
* the outputs below 5 nA. A transient operating point of 1 ms from 0 V in
* steps of 10 us reaches the working state there, and gives the noise of a
* 2 ms run in 1 us steps to 0.01 % in about half its time. It is given no supply ramp, because
* with one the analyses after it came out at 0 V on every node.

optran 1 1 1 10u 1m 0
dc vcheck 0 1 0.5
let tcorner = $temp
let ut = 8.617333e-5*(tcorner + 273.15)
let na = v(xdut.a_s2)[0]/(ut*ln(ratio_a))
let nb = v(xdut.b_s2)[0]/(ut*ln(ratio_b))
let roof = v(vdd)[0] - 1
let ok_a = (na gt 1) and (na lt 2) and (v(xdut.a_g5)[0] lt roof)
let ok_b = (nb gt 1) and (nb lt 2) and (v(xdut.b_g5)[0] lt roof)

* a branch below half its nominal 100 nA voids the run, because the noise
* of a dead branch means nothing
let ok_out = 1
foreach out $outputs
  let ok_out = ok_out and (i(v{$out})[0] ge 50e-9)
end

* a failed check keeps its gate vector below the crossing, so the measure
* that every figure uses fails; the crossing is not in the first step,
* where meas finds nothing
let gate_vec_a = v(check) - 10*(1 - ok_a)
let gate_vec_b = v(check) - 10*(1 - ok_b)
let gate_vec_out = v(check) - 10*(1 - ok_out)
meas dc gate_a when gate_vec_a=0.75
meas dc gate_b when gate_vec_b=0.75
meas dc gate_out when gate_vec_out=0.75
let gates = 0*gate_a + 0*gate_b + 0*gate_out + 0*ok_a + 0*ok_b + 0*ok_out

* ----------------------------------------------------------------------------
* Noise of each output
* ----------------------------------------------------------------------------

* a refused run skips the analyses, whose figures are void anyway
let ok_all = ok_a and ok_b and ok_out
foreach out $outputs
  if dc1.ok_all
    noise v(noise_{$out}) vsup dec 20 10 100k
  end
  unlet inoise_na
  let inoise_na = onoise_total + dc1.gates
  echo "inoise_na = $&inoise_na"
end
.endc

.end

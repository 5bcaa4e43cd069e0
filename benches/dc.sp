* dc: output currents, supply current and branch deviations of iref_top
* ============================================================================
* dc.sp   operating point of iref_top at the corner
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, loads and device under test
* ----------------------------------------------------------------------------
* Every source output is held at 1.0 V and every sink output at VDD - 1.0 V,
* each through its own zero-volt source. The loads have their own sources,
* so the supply current is the VDD pin's alone.

vsup vdd 0 {vdd}
vsense vdd vddtop 0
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
xdut vddtop 0 isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 iref_top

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
* Operating point at the corner
* ----------------------------------------------------------------------------
* No operating point at ss, -20 C and 3.0 V is found from the nodesets, so
* the sweep starts two degrees on the far side of 27 C and carries the
* working point to the temperature that .temp sets. The gates below need
* three points at least, with their crossing past the first step.

let tcorner = $temp
let tstep = 1 - 2*(tcorner lt 27)
let tstart = 27 - 2*tstep
dc temp $&tstart $&tcorner $&tstep
let last = length(v(vdd)) - 1

* ----------------------------------------------------------------------------
* Working window and output floor
* ----------------------------------------------------------------------------

* V_DS5 near n U_T ln(K2/K1) with 1 < n < 2, and the gate of M6 at least
* 1 V below VDD
let ut = 8.617333e-5*(tcorner + 273.15)
let na = v(xdut.a_s2)[last]/(ut*ln(ratio_a))
let nb = v(xdut.b_s2)[last]/(ut*ln(ratio_b))
let roof = v(vdd)[last] - 1
let ok_a = (na gt 1) and (na lt 2) and (v(xdut.a_g5)[last] lt roof)
let ok_b = (nb gt 1) and (nb lt 2) and (v(xdut.b_g5)[last] lt roof)

* A die runs when both loops lie in their windows and every output carries
* 1 nA or more. Its deviations are ratios and are kept on any such die. A
* die under the floor of half the nominal 100 nA voids iout_na and
* isupply_ua only, and prints under_floor = 1.
let ok_live = 1
let ok_out = 1
foreach out $outputs
  let i_{$out} = i(v{$out})[last]
  let ok_live = ok_live and (i_{$out} ge 1e-9)
  let ok_out = ok_out and (i_{$out} ge 50e-9)
end

* a failed check keeps its gate vector below the crossing, so its measure
* fails; gate_out is the bench's may_fail, and the figures that rest on it
* are left out without an ngspice error
let sweep = vector(length(v(vdd)))/last
let gate_vec_a = sweep - 10*(1 - ok_a)
let gate_vec_b = sweep - 10*(1 - ok_b)
let gate_vec_live = sweep - 10*(1 - ok_live)
let gate_vec_out = sweep - 10*(1 - ok_out)
meas dc gate_a when gate_vec_a=0.75
meas dc gate_b when gate_vec_b=0.75
meas dc gate_live when gate_vec_live=0.75
meas dc gate_out when gate_vec_out=0.75
let gates = 0*gate_a + 0*gate_b + 0*gate_live + 0*ok_a + 0*ok_b + 0*ok_live

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if ok_out
  let floor = gates + 0*gate_out
  foreach out $outputs
    unlet iout_na
    let iout_na = i_{$out}*1e9 + floor
    echo "iout_na = $&iout_na"
  end
  let isupply_ua = i(vsense)[last]*1e6 + floor
  echo "isupply_ua = $&isupply_ua"
else
  echo "dc: an output lies under 50 nA, so iout_na and isupply_ua are left out"
end
let under_floor = 1 - ok_out + gates
echo "under_floor = $&under_floor"

* each output against the mean of its own kind, in percent
let mean_src = (i_isrc1 + i_isrc2 + i_isrc3 + i_isrc4)/4
let mean_snk = (i_isnk1 + i_isnk2 + i_isnk3 + i_isnk4)/4
foreach out isrc1 isrc2 isrc3 isrc4
  let dev_{$out}_pct = (i_{$out}/mean_src - 1)*100 + gates
end
foreach out isnk1 isnk2 isnk3 isnk4
  let dev_{$out}_pct = (i_{$out}/mean_snk - 1)*100 + gates
end

* the signed deviation of largest magnitude, the first of equals, because
* the mismatch row takes one value a sample
let branch_dev_pct = dev_isrc1_pct
foreach out $outputs
  unlet dev
  let dev = dev_{$out}_pct
  echo "dev_{$out}_pct = $&dev"
  let wider = abs(dev) gt abs(branch_dev_pct)
  let branch_dev_pct = wider*dev + (1 - wider)*branch_dev_pct
end
echo "branch_dev_pct = $&branch_dev_pct"
.endc

.end

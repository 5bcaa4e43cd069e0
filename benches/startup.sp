* startup: settling of every iref_top output after a supply ramp and a restart
* ============================================================================
* startup.sp   start-up and restart transients of iref_top
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters, supply, loads and device under test
* ----------------------------------------------------------------------------
* The supply rises from 0 V to VDD in ramp, and the loads rise with it in
* proportion to 1.0 V and VDD - 1.0 V, so that no output junction is
* forward biased while VDD is low. After hold the supply falls to 0 V in
* fall, stays there for off and rises again in ramp, so that the block
* restarts with its filter capacitors and inner nodes still charged. The
* sources are constant pwl waveforms for the operating point and take their
* waveforms by alter before the transient.

.param ramp = 10u
.param hold = 1m
.param fall = 10u
.param off  = 20u
.param guess = 1
vhold hold 0 {hold}
vfall fall 0 {fall}
voff off 0 {off}
vramp ramp 0 {ramp}
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vloadsrc loadsrc 0 pwl(0 1 1 1)
vloadsnk loadsnk 0 pwl(0 {vdd-1} 1 {vdd-1})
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
* Nodesets near the working point at 27 C, for the operating point only
* ----------------------------------------------------------------------------
* ngspice also loads nodesets into the starting values of a uic transient,
* so each one is scaled by guess, which is set to 0 before the transient.
* An .ic of 0 V on the same nodes cleared them as well, but with it no
* operating point was found at ss, -20 C and 3.0 V.

.nodeset v(xdut.a_s2)={guess*0.050} v(xdut.a_g5)={guess*1.28} v(xdut.a_nbias)={guess*0.572}
.nodeset v(xdut.a_pbias)={guess*(vdd-0.629)} v(xdut.a_pcas)={guess*(vdd-1.652)} v(xdut.a_su)=0
.nodeset v(xdut.b_s2)={guess*0.070} v(xdut.b_g5)={guess*1.12} v(xdut.b_nbias)={guess*0.606}
.nodeset v(xdut.b_pbias)={guess*(vdd-0.628)} v(xdut.b_pcas)={guess*(vdd-1.649)} v(xdut.b_su)=0
.nodeset v(xdut.x)={guess*1.654} v(xdut.xm)={guess*0.836}
.nodeset v(xdut.sb)={guess*1.806} v(xdut.sbm)={guess*0.903}
.nodeset v(xdut.y)={guess*(vdd-1.972)} v(xdut.ym)={guess*(vdd-0.907)}

* a tighter reltol fails to converge below about 5 C at ss; cshunt puts
* 0.1 fF on every node, because on the schematic the node between MP1 and
* its cascode holds almost no charge and the step control stalls there
* during some ramps; from 0 V on every node the trapezoidal rule still
* stalls there at tt, and gear integration does not
.options reltol=1e-3 cshunt=1e-16 method=gear

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
set outputs = ( isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 )

* K2/K1 of each loop, which must equal m2/m1 of design/nanobias.toml
let ratio_a = 5
let ratio_b = 8

* ----------------------------------------------------------------------------
* Operating point at VDD, reached from 27 C
* ----------------------------------------------------------------------------
* None was found at ss, -20 C and 3.0 V from the nodesets alone, so a
* temperature sweep carries the working point from 27 C to the corner.

let tcorner = $temp
let tstep = 1 - 2*(tcorner lt 27)
let tstart = 27 - 2*tstep
dc temp $&tstart $&tcorner $&tstep
let last = length(v(vdd)) - 1
let vfinal = v(vdd)[last]
let snkfinal = vfinal - 1
let tramp = v(ramp)[last]
let tdown = tramp + v(hold)[last]
let tzero = tdown + v(fall)[last]
let tback = tzero + v(off)[last]
let tup = tback + tramp
let tstop = tup + 1m
let tcold = tdown - 50u
let tlast = tstop - 50u
foreach out $outputs
  let op_{$out} = i(v{$out})[last]
end
let ut = 8.617333e-5*(tcorner + 273.15)
let op_na = v(xdut.a_s2)[last]/(ut*ln(ratio_a))
let op_nb = v(xdut.b_s2)[last]/(ut*ln(ratio_b))
let op_ok_a = (op_na gt 1) and (op_na lt 2) and (v(xdut.a_g5)[last] lt vfinal - 1)
let op_ok_b = (op_nb gt 1) and (op_nb lt 2) and (v(xdut.b_g5)[last] lt vfinal - 1)

* ----------------------------------------------------------------------------
* Transient from 0 V, with one interruption of the supply
* ----------------------------------------------------------------------------
* With the nodesets at 0 V, uic starts every node at 0 V. reset keeps the
* plots and rebuilds the circuit, so the waveforms are set after it.

alterparam guess = 0
reset
alter @vsup[pwl] = [ 0 0 $&tramp $&vfinal $&tdown $&vfinal $&tzero 0 $&tback 0 $&tup $&vfinal ]
alter @vloadsrc[pwl] = [ 0 0 $&tramp 1 $&tdown 1 $&tzero 0 $&tback 0 $&tup 1 ]
alter @vloadsnk[pwl] = [ 0 0 $&tramp $&snkfinal $&tdown $&snkfinal $&tzero 0 $&tback 0 $&tup $&snkfinal ]
tran 0.1u $&tstop 0 1u uic

* final values and loop voltages before the interruption and at the end,
* each the mean over 50 us, because single points carry numerical ringing
foreach out $outputs
  meas tran final_{$out} avg i(v{$out}) from=$&dc1.tcold to=$&dc1.tdown
  meas tran restart_final_{$out} avg i(v{$out}) from=$&dc1.tlast to=$&dc1.tstop
end
foreach loop a b
  meas tran end_s2_{$loop} avg v(xdut.{$loop}_s2) from=$&dc1.tcold to=$&dc1.tdown
  meas tran end_g5_{$loop} avg v(xdut.{$loop}_g5) from=$&dc1.tcold to=$&dc1.tdown
  meas tran restart_s2_{$loop} avg v(xdut.{$loop}_s2) from=$&dc1.tlast to=$&dc1.tstop
  meas tran restart_g5_{$loop} avg v(xdut.{$loop}_g5) from=$&dc1.tlast to=$&dc1.tstop
end

* ----------------------------------------------------------------------------
* Checks at the operating point and at the end of each start
* ----------------------------------------------------------------------------
* A design that stays at zero, or settles cleanly with one loop dead, must
* fail here and not settle at once to a wrong level. Each loop must lie in
* its working window at the operating point and at the end of both starts,
* and each final value must be 50 nA or more and within 1 % of the
* operating point.

let roof = dc1.vfinal - 1
let ok_a = dc1.op_ok_a
let ok_b = dc1.op_ok_b
foreach phase end restart
  let n_a = {$phase}_s2_a/(dc1.ut*ln(ratio_a))
  let n_b = {$phase}_s2_b/(dc1.ut*ln(ratio_b))
  let ok_a = ok_a and (n_a gt 1) and (n_a lt 2) and ({$phase}_g5_a lt roof)
  let ok_b = ok_b and (n_b gt 1) and (n_b lt 2) and ({$phase}_g5_b lt roof)
end
foreach out $outputs
  let ok_{$out} = (final_{$out} ge 50e-9) and (abs(final_{$out}/dc1.op_{$out} - 1) le 0.01)
  let ok_{$out} = ok_{$out} and (restart_final_{$out} ge 50e-9)
  let ok_{$out} = ok_{$out} and (abs(restart_final_{$out}/dc1.op_{$out} - 1) le 0.01)
end

* a failed check keeps its gate vector below the crossing, so the measure
* that its figures use fails; the crossing is not in the first step, where
* meas finds nothing
let sweep = time/dc1.tstop
let gate_vec_a = sweep - 10*(1 - ok_a)
let gate_vec_b = sweep - 10*(1 - ok_b)
meas tran gate_a when gate_vec_a=0.75
meas tran gate_b when gate_vec_b=0.75
foreach out $outputs
  let gate_vec_{$out} = sweep - 10*(1 - ok_{$out})
  meas tran gate_{$out} when gate_vec_{$out}=0.75
end
let loops = 0*gate_a + 0*gate_b + 0*ok_a + 0*ok_b

* ----------------------------------------------------------------------------
* Settling time of each output
* ----------------------------------------------------------------------------
* The last time an output lies 1 % or more from its final value, counted
* from the start of its ramp, and tsettle_ramp_us from the ramp's end. The
* first eight values of each figure are the start from 0 V and the last
* eight the restart.

foreach out $outputs
  let error_{$out} = abs(i(v{$out})/final_{$out} - 1)
  meas tran settle_{$out} when error_{$out}=0.01 cross=last to=$&dc1.tdown
  let restart_error_{$out} = abs(i(v{$out})/restart_final_{$out} - 1)
  meas tran restart_settle_{$out} when restart_error_{$out}=0.01 cross=last from=$&dc1.tback
  let checks_{$out} = loops + 0*gate_{$out} + 0*ok_{$out}
  let tsettle_{$out} = settle_{$out}*1e6 + checks_{$out}
  let trestart_{$out} = (restart_settle_{$out} - dc1.tback)*1e6 + checks_{$out}
end
foreach start tsettle trestart
  foreach out $outputs
    unlet tsettle_us
    let tsettle_us = {$start}_{$out}
    echo "tsettle_us = $&tsettle_us"
  end
end
foreach start tsettle trestart
  foreach out $outputs
    unlet tsettle_ramp_us
    let tsettle_ramp_us = {$start}_{$out} - dc1.tramp*1e6
    echo "tsettle_ramp_us = $&tsettle_ramp_us"
  end
end
foreach out $outputs
  unlet restart_ramp_us
  let restart_ramp_us = trestart_{$out} - dc1.tramp*1e6
  echo "restart_ramp_us = $&restart_ramp_us"
end
.endc

.end

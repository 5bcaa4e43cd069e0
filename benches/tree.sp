* tree: copies, compliance and gate filters of ibias_tree
* ============================================================================
* tree.sp   ibias_tree fed 100 nA at each input
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, inputs, loads and device under test
* ----------------------------------------------------------------------------
* IREFN sinks 100 nA from the pMOS diode and IREFP sources 100 nA into the
* nMOS diode, as the core's outputs do. Every source output is held at
* 1.0 V and every sink output at VDD - 1.0 V, each through its own
* zero-volt source. The inputs carry the ac stimulus of the filters.

vsup vdd 0 {vdd}
iirefn irefn 0 dc 100n ac 1n
iirefp vdd irefp dc 100n ac 1n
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
xdut vdd 0 irefn irefp isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4 ibias_tree

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
set sources = ( isrc1 isrc2 isrc3 isrc4 )
set sinks = ( isnk1 isnk2 isnk3 isnk4 )
let input = 100e-9
let band = 0.01
let vnominal_src = 1

* ----------------------------------------------------------------------------
* Copies at the nominal load
* ----------------------------------------------------------------------------

op
let vtop = v(vdd)
let vnominal_snk = vtop - 1
set top = "$&vtop"
foreach out $sources $sinks
  let i_{$out} = i(v{$out})
  let copy = (i_{$out}/input - 1)*100
  echo "copy_{$out}_pct = $&copy"
  echo "copy_pct = $&copy"
end

* ----------------------------------------------------------------------------
* Compliance
* ----------------------------------------------------------------------------
* Each load is swept over the supply. An output's range is the span around
* its nominal load in which it stays within 1 % of its nominal current, and
* room_vss_v and room_vdd_v are the voltages that the range leaves to each
* rail. An edge that no crossing bounds lies on the rail. The load's
* vector is copied before the if, which does not expand {$kind}.

foreach kind src snk
  dc vload{$kind} 0 $top 10m
  foreach k 1 2 3 4
    let outside = abs(i(vi{$kind}{$k})/op1.i_i{$kind}{$k} - 1) - op1.band
    let vnominal = op1.vnominal_{$kind}
    let load = v(load{$kind})
    let room_vss_v = 0
    if vecmax(outside - 10*(load gt vnominal)) gt 0
      meas dc edge_low when outside=0 fall=last to=$&vnominal
      let room_vss_v = edge_low
    end
    let room_vdd_v = 0
    if vecmax(outside - 10*(load lt vnominal)) gt 0
      meas dc edge_high when outside=0 rise=1 from=$&vnominal
      let room_vdd_v = op1.vtop - edge_high
    end
    echo "room_vss_i{$kind}{$k}_v = $&room_vss_v"
    echo "room_vss_v = $&room_vss_v"
    echo "room_vdd_i{$kind}{$k}_v = $&room_vdd_v"
    echo "room_vdd_v = $&room_vdd_v"
  end
end

* ----------------------------------------------------------------------------
* Gate filters
* ----------------------------------------------------------------------------
* Each filter's time constant is read from the -3 dB point of its gate
* line's transfer from the diode's gate to the filtered gate.

ac dec 50 1 1meg
let filter_p = abs(v(xdut.pf)/v(xdut.pg))
let filter_n = abs(v(xdut.nf)/v(xdut.ng))
meas ac corner_p when filter_p=0.70711 fall=1
meas ac corner_n when filter_n=0.70711 fall=1
let tau_p_us = 1e6/(2*pi*corner_p)
let tau_n_us = 1e6/(2*pi*corner_n)
echo "tau_p_us = $&tau_p_us"
echo "tau_n_us = $&tau_n_us"
.endc

.end

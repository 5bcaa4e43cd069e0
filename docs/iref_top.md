# iref_top datasheet

## 1 Design

iref_top is the nanobias block: the reference iref_core (docs/iref_core.md) and the bias tree ibias_tree drawn whole in one flat cell. The core's IREFN sinks 100 nA from the tree's pMOS diode and its IREFP sources 100 nA into the tree's nMOS diode, so that every output sees exactly one gate filter. The specification of signoff/nanobias.limits.toml is held on this cell. The cell is drawn from [cell.iref_top] of design/nanobias.toml, which `make size` writes, through templates/cells/top.spice.j2 on one side and the layout writer on the other. ibias_tree is also drawn and signed off on its own.

Each diode of the tree is a pair of units in series. A bias diode of four parallel units stacked on it sets the gate of the line's series device, so that the series device sees the gate-source voltage of a unit at a quarter of the output current, and its resistance at zero drain-source voltage follows the bias current and not a threshold. The series device and a cap_cmim to the rail of the line form the gate filter, and the four copies of each line take the filtered gate. The sinks are cascoded from the nMOS bias diode, so that their drains sit near the diode's. The sources are not cascoded, because the hv pMOS at L = 10 um passes about 0.1 %/V.

## 2 Ports

The ports are listed in the order of the subcircuit.

| Port | Direction | Function |
| --- | --- | --- |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground |
| ISRC1 .. ISRC4 | output | each sources 100 nA, held at 1.0 V by its load |
| ISNK1 .. ISNK4 | output | each sinks 100 nA, held at VDD - 1.0 V by its load |

## 3 Devices of the tree

Every device is built from the unit of its type (sg13_hv_pmos of W = 1 um, sg13_hv_nmos of W = 0.5 um, both L = 10 um). The table gives the tree's devices as `make size` wrote them for this release.

| Device | Type | Units | Function |
| --- | --- | --- | --- |
| tpd, tnd | pMOS, nMOS | 2 in series | diodes of the source and sink lines |
| tpdc, tndc | pMOS, nMOS | 4 in parallel | bias diodes that set the series devices' gates |
| tpr, tnr | pMOS, nMOS | 2 in series | series devices of the gate filters |
| cp, cn | cap_cmim | 51.4 x 51.4 um, 51.9 x 51.9 um | filter capacitors to VDD and to VSS |
| tps1 .. tps4 | pMOS | 2 in series each | sources |
| tns1 .. tns4, tnsc1 .. tnsc4 | nMOS | 2 in series, 4 in parallel | sinks and their cascodes |

## 4 Performance

The table gives every row of the specification on the extracted iref_top at the five corners, as `signoff run signoff/nanobias.toml` of this release measured them (build/signoff/nanobias/spec/values.csv). Each figure is the largest of the eight outputs, and isupply the largest over -20 C to 80 C and 3.0 V to 3.6 V. Every row is met.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| iout (nA) | 90 to 110 at tt | 99.06 to 99.14 | | | | |
| tc (ppm/C) | 400 | 44.9 | 43.7 | 24.1 | 45.9 | 36.5 |
| line (%/V) | 2.0 | 0.109 | 0.350 | 0.077 | 0.078 | 0.155 |
| isupply (uA) | 1.5 | 1.033 | 0.978 | 1.099 | 1.005 | 1.066 |
| noise (nA rms), 10 Hz to 100 kHz | 1.0 | 0.813 | 0.789 | 0.800 | 0.794 | 0.835 |
| startup (us) | 500 | 318.5 | 463.2 | 246.1 | 321.3 | 300.9 |
| tc_stretch (ppm/C), stretch | 100 | 44.9 | 43.7 | 24.1 | 45.9 | 36.5 |

The worst margins are those of startup at ss_cold, 36.8 us or 7.4 % under its limit, of iout at tt, 9.1 % inside its window, of noise, 16 % under its limit at fs, and of isupply, 27 % under its limit at ff_hot, 80 C and 3.6 V. The sinks settle last at every corner (463.2 us at ss_cold against 442.4 us for the sources), because their path through the core holds one more mirror. The sources' line figure is the larger, 0.350 %/V at ss_cold, because they are not cascoded.

The stretch rows are printed and gate nothing. tc_stretch is met at every corner. The mismatch row is not measured, because the dc bench voids the 6 of 30 samples at tt whose output falls under 50 nA, a reference whose own spread is about 39 % (docs/iref_core.md, section 4). The area row misses: the bounding box of iref_top is 200 922 um2 in `signoff run` against 20 000 um2.

## 5 Gate filters

The sizer takes each filter's time constant from a window (docs/sizer.md, section 7): at least the tau that brings the core's IREFN noise at ff and 80 C under 1 nA rms, and at most what 500 us leaves after the core's own settling at ss and -20 C. For this release the window is 15.7 to 51.6 us, and each filter takes 1.2 times its lower end, 18.8 us (sources) and 18.9 us (sinks) at ff with cap bcs, and 19.4 us and 20.6 us at ss with cap wcs. Each series device is two units in series, whose resistance at ff and 80 C comes from ngspice with its diodes at 100 nA.

## 6 Proof and second sources

`make proof` (docs/sizer.md, section 4) holds the tree's predictions against the schematic benches. The start-up estimate of 296 us agrees with the startup bench at ss_cold, 307.5 us, within 3.7 %. The line figure of each kind of output agrees with the line bench at tt within 0.5 % (sources) and 1.5 % (sinks), and misses at ff_hot by +41.0 % and -42.7 %, listed misses, because the prediction reads the device tables at tt and 27 C only. The sizer's area, iref_top as the layout writer draws it, agrees with the GDS's bounding box read with KLayout to 0.0 %, and `signoff run` gives 200 922 um2. The dc bench's deviations are held against hand calculations on stand-in outputs in tests/test_top_benches.py, and in `signoff run` the eight outputs lie within 0.09 % of each other at tt.

## 7 Layout

iref_top is one flat layout of 17 arrays and two capacitor blocks in two rows with one routing channel, drawn by the same layout writer as the other cells. Each capacitor is one MIM device between Metal5 and TopMetal1, with its plates brought to Metal4 trunks and the channel's Metal5 buses. `make layout` gives 822.2 x 244.4 um (200 958 um2), 1.98 times the rings' area, and tests/test_sizer.py keeps the 1.6 times of the beta-multipliers as a strict expected failure for iref_top and ibias_tree. DRC, LVS and extraction pass in `signoff run` for all five cells. The stretch limit of 20 000 um2 is out of reach with this floorplan, and the row stands in signoff/pending with its figure.

## 8 Faults

The faults of signoff/nanobias.toml that iref_top's rows catch are given below, each a patch under tests/faults applied to a copy. `signoff run` of this release catches each.

| Fault | Patch | Caught by |
| --- | --- | --- |
| mirror_w_missized | the first source inside iref_top drawn with two units in parallel, ISRC1 about 200 nA | spec:iout |
| filter_cap_short_lvs | the layout writer runs the source filter's bottom-plate tab to its top plate's trunk | lvs |
| filter_cap_short_noise | the same patch: pf is shorted to VDD and the four sources are off | spec:noise |
| triode_l_short | M5 of loop A 8.8 um long for 9.14 um in iref_core and iref_top | spec:tc |
| startup_open, startup_open_b | the layout writer leaves out one loop's start-up pull-down (docs/iref_core.md, section 8) | spec:startup |

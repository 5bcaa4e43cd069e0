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
| tc (ppm/C) | 400 | 45.0 | 43.7 | 24.1 | 46.0 | 36.4 |
| line (%/V) | 2.0 | 0.108 | 0.349 | 0.076 | 0.078 | 0.155 |
| isupply (uA) | 1.5 | 1.033 | 0.978 | 1.099 | 1.005 | 1.066 |
| noise (nA rms), 10 Hz to 100 kHz | 1.0 | 0.811 | 0.787 | 0.798 | 0.792 | 0.833 |
| startup (us), from 0 V | 500 | 250.6 | 350.3 | 208.8 | 253.3 | 241.9 |
| startup (us), restart after 20 us at 0 V | 500 | 222.5 | 258.1 | 256.3 | 220.2 | 226.8 |
| tc_stretch (ppm/C), stretch | 100 | 45.0 | 43.7 | 24.1 | 46.0 | 36.4 |

The startup bench (benches/startup.sp) ramps the supply from 0 V in 10 us with every node at 0 V, holds it for 1 ms, lets it fall to 0 V in 10 us, holds 0 V for 20 us, ramps it again in 10 us and runs 1 ms more, so that the block restarts with its filter capacitors and inner nodes still charged. Each output's tsettle is the last time it lies 1 % or more from its final value, the mean of the last 50 us before the fall or before the end, counted from the start of its own ramp. The startup row holds both starts.

Every row is held on the nominal die. Over mismatch the start-up time grows as the reference falls, and at ss_cold dies in the low tail of the spread settle later than 500 us. Over samples 1 to 20 at ss_cold (`signoff sim signoff/nanobias.toml startup --corner ss_cold --samples 20` of this release) the 13 dies at 50 nA or more settle from 0 V in 247 to 470 us, the slowest at 53.9 nA, and restart in 201 to 334 us. The five under 50 nA, which the bench voids, settle from 0 V in 500 to 1058 us by the bench's own measure, the slowest at about 15 nA. Sample 6 gave no figure, because ngspice found no operating point for it (a time step too small). On sample 7 both loops run in their windows and every output stays off, under 0.1 pA at the end of both starts, a die on which beta I_B exceeds alpha I_A.

The worst margins are those of iout at tt, 9.1 % inside its window, of noise, 17 % under its limit at fs, of isupply, 27 % under its limit at ff_hot, 80 C and 3.6 V, and of startup at ss_cold, 149.7 us or 30 % under its limit. The sinks settle last from 0 V at every corner but ff_hot (350.3 us at ss_cold against 331.7 us for the sources), because their path through the core holds one more mirror. The sources' line figure is the larger, 0.349 %/V at ss_cold, because they are not cascoded.

The stretch rows are printed and gate nothing. tc_stretch is met at every corner. The mismatch row, the sigma of the largest deviation of an output from the mean of its kind over 30 samples at tt, is not measured in this release, and neither is mismatch_floor. On samples 6, 7, 26 and 27 ngspice finds no operating point by Newton, gmin or source stepping, and its 10 us transient operating point stops with g5 at about 2.0 V in loop A and 1.75 V in loop B, far above their working values, so the dc bench voids those samples. The other 26 give 1.66 % against 1 %, with a sigma of 0.91 % to 1.25 % for each sink and 0.47 % to 0.58 % for each source, because the sinks are not yet sized for the row (figures worked from the dc logs of `signoff run` of this release). A die whose output lies under 50 nA runs and keeps its deviations, and leaves out only iout and isupply. Of the 26, five are such dies (samples 1, 2, 10, 14 and 28). The reference's own spread is 36.1 % over the dies at 50 nA or more (`make proof`, core_dc over the same 30 samples on the schematic, docs/iref_core.md, section 4), and 66.8 % over every die in the sizer's sampled model, so on some dies beta I_B exceeds alpha I_A, the output stage gets no current and every output is off. The dc bench voids a die with an output under 1 nA or a loop out of its window, which tells a working die from a dead one and is no floor of what a die gives. The area row misses: the bounding box of iref_top is 212 510 um2 in `signoff run` against 20 000 um2.

## 5 Gate filters

The sizer takes each filter's time constant from a window (docs/sizer.md, section 7): at least the tau that brings the core's IREFN noise at ff and 80 C under 1 nA rms, and at most what 500 us leaves after the core's own settling at ss and -20 C. For this release the window is 15.7 to 53.4 us, and each filter takes 1.2 times its lower end, 18.8 us (sources) and 18.9 us (sinks) at ff with cap bcs, and 19.4 us and 20.6 us at ss with cap wcs. Each series device is two units in series, whose resistance at ff and 80 C comes from ngspice with its diodes at 100 nA.

## 6 Bias tree bench

benches/tree.sp holds ibias_tree on its own. Ideal current sources draw 100 nA from IREFN and feed 100 nA into IREFP, as the core does, and every source output is held at 1.0 V and every sink output at VDD - 1.0 V. Three figures are read for each output. copy_pct is the output against its 100 nA input. room_vss_v and room_vdd_v are the voltages that the output's compliance range leaves to each rail, where the range is the span around the nominal load over which the output stays within 1 % of its nominal-load current (a load swept over the supply in 10 mV steps). tau_p_us and tau_n_us come from the -3 dB point of each gate line's transfer from the diode's gate to the filtered gate, and a post step (truebias/treebench.py) divides each by the sizer's time constant at the same corner, the series units times one unit's resistance from the sizer's own ngspice deck times the MIM capacitance at the corner's cap. At the sizer's noise corner that time constant equals the design file's tau_p_us and tau_n_us (tests/test_treebench.py).

The table gives the rows on the extracted ibias_tree at the five corners, as `signoff run signoff/nanobias.toml` of this release measured them (build/signoff/nanobias/spec/values.csv). Each figure is the worst of the outputs it covers. Every row is met.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| tree_copy (%), sources | -2 to 2 | 0.090 | 0.066 | 0.114 | 0.093 | 0.087 |
| tree_copy (%), sinks | -2 to 2 | 0.001 | 0.000 | 0.003 | 0.001 | 0.001 |
| tree_room_vss (V), sinks | 0.5 | 0.390 | 0.426 | 0.372 | 0.397 | 0.383 |
| tree_room_vdd (V), sources | 0.5 | 0.271 | 0.246 | 0.299 | 0.269 | 0.273 |
| tree_tau_p, bench over sizer | 0.8 to 1.2 | 1.107 | 1.095 | 1.123 | 1.108 | 1.106 |
| tree_tau_n, bench over sizer | 0.8 to 1.2 | 1.065 | 1.058 | 1.074 | 1.064 | 1.065 |

A source's range reaches VSS and a sink's reaches VDD at every corner, so the other room figure of each is 0 V. The sinks need the most room at ss_cold, 0.426 V, because their cascodes' gate follows the nMOS diode stack. The filters measure 6 % to 12 % slower than the sizer's figure, because the sizer counts the MIM device alone and leaves out the copies' gates and the extracted wiring on the filtered lines. The source filter measures 21.2 us at ff_hot against the sizer's 18.85 us.

## 7 Crossings

`make crossings` (outside CI) runs the start-up benches and the tree bench on the extracted cells at the crossings of signoff/crossings.toml, where the cap corners bear on iref_top and ibias_tree, with supply ramps of 1 us, 10 us and 1 ms, and iref_top's restart again after 100 us and 1 ms at 0 V with a 10 us ramp. It was run once on this release by `make crossings JOBS=8`, in 21 min 25 s, while the startup bench still held 1.5 ms before the fall and after the return. Cut to 1 ms each, the bench moves the five corners of section 4 by 0.02 us at most. The table gives iref_top's tsettle from the end of each supply ramp, the worst of the eight outputs, for the start from 0 V and for the restart after 20 us at 0 V, and then for the restart after 100 us and 1 ms at 0 V, against the limit of 500 us.

| Crossing | 1 us ramp (us) | 10 us ramp (us) | 1 ms ramp (us) | 100 us at 0 V (us) | 1 ms at 0 V (us) |
| --- | --- | --- | --- | --- | --- |
| ss, -20 C, 3.0 V, cap typ | 337.7, 254.6 | 329.8, 242.5 | 190.1, 192.7 | 253.5 | 265.8 |
| ff, 80 C, 3.0 V, cap typ | 160.6, 255.9 | 209.6, 232.3 | 165.3, 168.0 | 228.5 | 223.7 |
| ss, -20 C, 3.0 V, cap bcs | 328.5, 250.1 | 320.1, 239.0 | 185.2, 187.6 | 247.9 | 259.4 |
| ff, 80 C, 3.6 V, cap wcs | 257.2, 277.5 | 168.2, 257.8 | 175.8, 176.0 | 255.2 | 251.8 |

Every case starts and settles within the limit, and the least margin is 162.3 us, from 0 V after a 1 us ramp at ss and -20 C with the typical capacitor. Before the kick capacitor of iref_core (docs/iref_core.md, section 5) the restart after 20 us, 100 us and 1 ms at 0 V took 561.0, 543.8 and 507.7 us at ss_cold, and a start from 0 V after a 1 us ramp 444.7 us at ss, -20 C with the typical capacitor. The tree's rows are met at every crossing. The next table gives them, as above the worst of the outputs each covers.

| Crossing | copy (%) | room_vss (V) | room_vdd (V) | tau_p ratio | tau_n ratio |
| --- | --- | --- | --- | --- | --- |
| ss, -20 C, 3.0 V, cap typ | 0.066 | 0.426 | 0.246 | 1.105 | 1.064 |
| ff, 80 C, 3.0 V, cap typ | 0.085 | 0.372 | 0.298 | 1.110 | 1.066 |
| ss, -20 C, 3.0 V, cap bcs | 0.066 | 0.426 | 0.246 | 1.117 | 1.072 |
| ff, 80 C, 3.6 V, cap wcs | 0.114 | 0.372 | 0.299 | 1.100 | 1.059 |

## 8 Proof and second sources

`make proof` (docs/sizer.md, section 4) holds the tree's predictions against the schematic benches. The start-up estimate of 284.3 us agrees with the startup bench's start from 0 V at ss_cold, 296.5 us, within 4.1 %. The line figure of each kind of output agrees with the line bench at tt within 0.3 % (sources) and 0.4 % (sinks), and misses at ff_hot by +40.8 % and -42.9 %, listed misses, because the prediction reads the device tables at tt and 27 C only. The sizer's area, iref_top as the layout writer draws it, agrees with the GDS's bounding box read with KLayout to 0.0 %, and `signoff run` gives 212 510 um2. The dc bench's deviations are held against hand calculations on stand-in outputs in tests/test_top_benches.py, and in `signoff run` the eight outputs lie within 0.09 % of each other at tt.

## 9 Layout

iref_top is one flat layout of 17 arrays and two capacitor blocks in two rows with one routing channel, drawn by the same layout writer as the other cells. Each capacitor is one MIM device between Metal5 and TopMetal1, with its plates brought to Metal4 trunks and the channel's Metal5 buses. `make layout` gives 869.6 x 244.4 um (212 546 um2), 2.08 times the rings' area, and tests/test_sizer.py keeps the 1.6 times of the beta-multipliers as a strict expected failure for iref_top and ibias_tree. DRC, LVS and extraction pass in `signoff run` for all five cells. The stretch limit of 20 000 um2 is out of reach with this floorplan, and the row stands in signoff/pending with its figure.

## 10 Faults

The faults of signoff/nanobias.toml that iref_top's rows catch are given below, each a patch under tests/faults applied to a copy. `signoff run` of this release catches each.

| Fault | Patch | Caught by |
| --- | --- | --- |
| mirror_w_missized | the first source inside iref_top drawn with two units in parallel, ISRC1 about 200 nA | spec:iout |
| filter_cap_short_lvs | the layout writer runs the source filter's bottom-plate tab to its top plate's trunk | lvs |
| filter_cap_short_noise | the same patch: pf is shorted to VDD and the four sources are off | spec:noise |
| triode_l_short | M5 of loop A 8.8 um long for 9.14 um in iref_core and iref_top | spec:tc |
| startup_open, startup_open_b | the layout writer leaves out one loop's start-up pull-down (docs/iref_core.md, section 8) | spec:startup |

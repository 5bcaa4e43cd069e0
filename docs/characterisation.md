# Device characterisation and model fit

## 1 Fitted model

The sizer describes sg13_hv_nmos and sg13_hv_pmos by the all-region model of Appendix C of "Research on area-efficient, low power reference circuit" (equations C.1 to C.7). Each device has a specific current per square I_S L/W = 2 mu n Cox U_T^2, a slope factor n and a threshold VT0, all referred to the bulk, with IC = max(IF/IS, IR/IS). The parameters are fitted by least squares on ln(ID) over 1e-3 < IC < 100 at VDS = 1.0 V (pMOS |VDS|), at the unit width of each type in design/nanobias.toml (0.5 um nMOS, 1.0 um pMOS). A fit is made for every corner, temperature and length, and the slope of VT0 and the mobility exponent m of equation 5.15 follow from the three temperatures.

The table gives the fit at 27 C and L = 10 um, the length of the reference's matched devices. The last column is the largest RMS error of that device and corner over every length and temperature. The figures are those of model/ekv_fit.toml, written by `make fit` from the tables of `make characterise` in this release. .ci/run refits them on a clean clone (`make fit-check`) and fails when any figure moves by more than 0.5 %.

| Device | Corner | I_S per square (nA) | n | VT0 (V) | dVT0/dT (mV/K) | m | RMS error on ln(ID) | Largest RMS error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13_hv_nmos | tt | 151.8 | 1.275 | 0.5569 | -0.965 | 0.623 | 0.0369 | 0.0570 (L = 0.45 um, -20 C) |
| sg13_hv_nmos | ss | 145.0 | 1.282 | 0.5990 | -0.980 | 0.625 | 0.0364 | 0.0619 (L = 0.45 um, -20 C) |
| sg13_hv_nmos | ff | 160.1 | 1.269 | 0.5128 | -0.950 | 0.626 | 0.0376 | 0.0566 (L = 0.45 um, -20 C) |
| sg13_hv_nmos | sf | 148.0 | 1.278 | 0.5778 | -0.973 | 0.628 | 0.0364 | 0.0613 (L = 0.45 um, -20 C) |
| sg13_hv_nmos | fs | 156.5 | 1.273 | 0.5350 | -0.957 | 0.622 | 0.0376 | 0.0570 (L = 0.45 um, -20 C) |
| sg13_hv_pmos | tt | 71.8 | 1.424 | 0.6352 | -1.172 | 1.069 | 0.0238 | 0.0275 (L = 2 um, 80 C) |
| sg13_hv_pmos | ss | 70.0 | 1.440 | 0.6842 | -1.188 | 1.054 | 0.0249 | 0.0275 (L = 10 um, 80 C) |
| sg13_hv_pmos | ff | 74.0 | 1.412 | 0.5870 | -1.156 | 1.082 | 0.0246 | 0.0274 (L = 5 um, 80 C) |
| sg13_hv_pmos | sf | 73.2 | 1.420 | 0.6113 | -1.162 | 1.067 | 0.0250 | 0.0270 (L = 2 um, 80 C) |
| sg13_hv_pmos | fs | 70.9 | 1.432 | 0.6596 | -1.177 | 1.052 | 0.0243 | 0.0271 (L = 10 um, 80 C) |

pMOS figures are magnitudes. An RMS error of 0.037 on ln(ID) is a typical current error of 3.7 %. `truebias model DEVICE --corner C --temp T --l L` prints any fitted row, for the corners, temperatures and lengths of the grid only.

Note that a single n cannot follow the device over five decades of IC. The slope factor read from the sweep in deep weak inversion (0.01 nA to 0.1 nA per square) lies 6 % to 24 % above the fitted n of the nMOS and 7 % to 16 % above that of the pMOS. The loop of a beta-multiplier sets V_DS5 near n U_T ln(K2/K1) with M1 and M2 in weak inversion, so a sizer that takes n from this fit will predict V_DS5 and its temperature slope low by about that fraction. The fitted m of the nMOS also falls from about 1.6 at L = 2 um and shorter to 0.62 at L = 10 um.

## 2 Flicker noise

The noise decks bias each device at tt, 27 C and VDS = 1 V at three drain currents per square (10 nA, 100 nA, 1 uA) and two lengths (2 um, 10 um), and fit S_id(f) = A / f^af + B from 1 Hz to 1 MHz. The input-referred coefficient is K = A W L / gm^2, so S_vg(f) = K / (W L f^af). The table gives the figures of model/ekv_fit.toml.

| Device | K (V^2 um^2), 10 nA per square, L = 10 um | K, 1 uA per square, L = 10 um | af | Largest K / smallest K |
| --- | --- | --- | --- | --- |
| sg13_hv_nmos | 5.03e-10 | 5.37e-10 | 1.000 | 1.23 |
| sg13_hv_pmos | 4.02e-10 | 9.48e-10 | 1.152 | 2.48 |

The pMOS coefficient doubles between 10 nA and 1 uA per square, so the sizer must take K at the bias of each mirror and not as one figure.

## 3 Sweeps

One ngspice deck for each device type and each section of cornerMOShv.lib loads its corner once and holds one instance for each length, all on the same gate and drain sources. Its control block loops over the temperatures and drain voltages while a dc sweep steps VGS. A copy of the kit's .spiceinit sits beside each deck, every run has its own folder under build/char/run, and `make characterise` runs the decks in a pool of workers with one ngspice thread each. The grid is listed below.

| Axis | Values |
| --- | --- |
| W | unit width of the type (0.5 um nMOS, 1.0 um pMOS) and 1 um |
| L | 0.45 um (pMOS 0.4 um), 0.6, 1, 2, 5, 10 um |
| VGS | -1 mV to 2.001 V in 1 mV steps, stored every 10 mV from 0 V to 2.0 V |
| VDS | 0.05, 0.1, 0.2, 0.5, 1.0, 1.65, 2.4, 3.0, 3.6 V |
| Temperature | -20, 27, 80 C |
| Corner | tt, ss, ff, sf, fs |

The sweep runs one step past each end so that every stored point has a central difference. Each row of build/char/DEVICE_CORNER.csv holds the columns below.

| Column | Meaning |
| --- | --- |
| id_a | drain terminal current (model output ide), which includes the avalanche and junction currents |
| gm_s, gds_s | operating-point transconductance and output conductance |
| gm_id_per_v | gm/ID |
| id_per_square_a | ID/(W/L) |
| gm_diff_s | central difference of id_a over the neighbouring 1 mV steps |

The drain terminal current is stored, not the channel current (model output ids), because the model's gm includes the avalanche current. For the 0.45 um nMOS at VDS = 3.6 V, -20 C and 1.0e-13 A at tt, the avalanche current is 5.5 % of the channel current, and gm misses the slope of the channel current by 4.6 % and that of the terminal current by 0.02 %. These figures come from test_gm_follows_the_drain_terminal_current in tests/test_second_source.py, which prints them under `pytest -s`.

Note that this ngspice is built with OpenMP and starts two threads whatever OMP_NUM_THREADS says, so every deck of the project sets `num_threads = 1` in its control block.

An ngspice error, a deck that writes no table, a table with a wrong header, a wrong row count or a line that cannot be parsed stops the stage with a message naming the deck and table.

## 4 Second sources

The figures of the tables and the fit are compared with a second source in tests/test_second_source.py, on the tables of the run, and the flicker fit in tests/test_noise.py. The limits catch a factor of 2 or a swapped sign. Misses that are understood are listed with their reason in tests/second_source_misses.txt, and an unlisted miss fails. The worst figures below are those that the tests print under `pytest -s` on the tables and model file of this release.

| Figure | Second source | Limit | Worst figure |
| --- | --- | --- | --- |
| gm | central difference of the 1 mV sweep, ID above 1e-13 A | 2 % | nMOS 0.28 %, pMOS 2.59 % (listed) |
| gm on a 10 mV grid (design review R9) | the same check on the stored rows, nMOS, -20 C | must fail | 2.08 % |
| ID, gm, gds | separate op deck with its own drain source, tt, 27 C, L = 10 um | 0.1 %, 2 %, 5 % | passes |
| n | slope between 0.01 nA and 0.1 nA per square, as a fraction of the hand figure | 20 % | nMOS 19.3 %, pMOS 13.6 % |
| VT0 | VGS at 100 nA per square | 0.1 V | nMOS 24 mV, pMOS 60 mV |
| dVT0/dT | the same threshold at -20 C and 80 C | 25 % | nMOS 16.6 %, pMOS 11.2 % |
| m | mu Cox from the slope of sqrt(ID) at IC of 30 and 100 | 30 % | nMOS 26.4 %, pMOS 30.5 % (listed) |
| RMS error | recomputed from the rounded figures of the model file | 5 % | passes |
| flicker A and af, nMOS and pMOS | the model's own flicker density at 1 Hz and its exponent efo, at the lowest and highest bias of each device | 2 %, 1 % | passes |

The relative errors of n, dVT0/dT and m divide by the hand figure. The limits of n (20 %) and m (30 %) were set after the data had been seen. Both are still tight enough to catch a factor of 2 or a swapped sign, but they are no independent bound on the fit, and the worst n error of 19.3 % lies close to its limit.

The two gm misses lie at the minimum of a pMOS drain current at VDS = 3.6 V, where a falling leakage meets the rising channel current and gm crosses zero, so a gap of 1e-16 S is 2 % of the slope. The mobility miss is the shortest pMOS at ss, and the cause was not probed.

The 10 mV case fails as it must, but only by 0.08 %, because the error of a 10 mV central difference is about (10 mV / n U_T)^2 / 6, which is 2.1 % at -20 C for n = 1.3, and not 7 % as the plan estimated.

## 5 Run time

`make bench-char` runs the whole grid on every core and then the same kind of point as one deck for each bias point on a small subset (both devices, tt, 27 C, VDS = 1 V, L = 10 um, VGS every 100 mV). It is not a timed test, and its figures are given in the release notes of each change.

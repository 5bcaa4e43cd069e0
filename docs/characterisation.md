# Device characterisation and model fit

## 1 Fitted model

The sizer describes sg13_hv_nmos and sg13_hv_pmos by the all-region model of Appendix C of "Research on area-efficient, low power reference circuit". Each device has a specific current per square I_S L/W = 2 mu n Cox U_T^2, a slope factor n and a threshold VT0, all referred to the bulk, with IC = max(IF/IS, IR/IS) (equations C.1 and C.3 to C.7). Equation C.2 joins the weak- and strong-inversion limits by ln(1 + exp(v/2))^2. The model keeps those limits but joins them by the charge-sheet form i = q^2 + q, v = 2q + ln q, because the M1-M2 pair of the kit does not follow C.2 in moderate inversion. Forced in ngspice at K2/K1 = 5 and 8 (L = 5 um, tt), the pair implies through C.2 an I_S that changes threefold from IC 0.08 to 2.7, and through the charge-sheet form one I_S, constant within 2 % and the same for both ratios.

Two kinds of rows are fitted. The fit rows hold I_S, n and VT0 for every corner, temperature and length, by least squares on ln(ID) over 1e-3 < IC < 100 at VDS = 1.0 V (pMOS |VDS|), at the unit width of each type in design/nanobias.toml (0.5 um nMOS, 1.0 um pMOS). M1 and M2, which work in weak and moderate inversion, take these rows, interpolated in temperature. The law rows hold the strong-inversion law of each corner at L = 2, 5 and 10 um, fitted once over all three temperatures on the linear rows (VDS = 0.05 V and 0.1 V) and in saturation (VDS = 1.0 V) up to IC = 1e3. M5 and M6 take these rows. Each law row holds the terms below, referred to 27 C.

| Term | Meaning |
| --- | --- |
| I_S per square, n, VT0 | as in Appendix C, at 27 C |
| m | mobility exponent of equation 5.15, mu(T) = mu(T0) (T / T0)^-m |
| dVT0/dT, dn/dT | slopes of VT0 and n in temperature |
| phi | slope factor on the pinch-off voltage, n(VP) = 1 + gamma / (2 sqrt(VP + phi)) with gamma set so that n(0) = n, as EKV's gamma and phi |
| RMS error by region | on ln(ID), over the law's points: weak (IC < 0.1), moderate (0.1 to 10) and strong (above 10) saturation at VDS = 1 V, and triode at 0.05 V and 0.1 V |

The table gives the law rows of the nMOS, whose L = 5 um and 10 um rows M5 and M6 interpolate, and of the pMOS at tt. The figures are those of model/ekv_fit.toml, written by `make fit` from the tables of `make characterise` in this release. .ci/run refits them on a clean clone (`make fit-check`) and fails when any figure moves by more than 0.5 %, and the fit itself fails when a region's RMS error passes 0.12 (weak, moderate) or 0.08 (strong, triode).

| Device | Corner | L (um) | I_S per square (nA) | n | VT0 (V) | phi (V) | dn/dT (1/K) | dVT0/dT (mV/K) | m | RMS weak | RMS moderate | RMS strong | RMS triode |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13_hv_nmos | tt | 5 | 245.6 | 1.361 | 0.5882 | 1.92 | 3.1e-5 | -0.958 | 1.283 | 0.059 | 0.051 | 0.017 | 0.039 |
| sg13_hv_nmos | tt | 10 | 237.8 | 1.391 | 0.5892 | 1.54 | 3.6e-5 | -0.967 | 1.149 | 0.081 | 0.057 | 0.029 | 0.054 |
| sg13_hv_pmos | tt | 5 | 95.5 | 1.494 | 0.6546 | 50 | 3.1e-4 | -1.096 | 1.111 | 0.054 | 0.037 | 0.026 | 0.043 |
| sg13_hv_pmos | tt | 10 | 94.7 | 1.496 | 0.6566 | 50 | 3.2e-4 | -1.098 | 1.110 | 0.054 | 0.035 | 0.024 | 0.041 |

pMOS figures are magnitudes. An RMS error of 0.05 on ln(ID) is a typical current error of 5 %. Over every corner and length the worst errors are 0.088 (weak, nMOS ff, 10 um), 0.084 (moderate, nMOS sf, 2 um), 0.058 (strong, nMOS ss, 2 um) and 0.056 (triode, nMOS ff, 10 um). phi reaches the fit's upper bound of 50 V for every pMOS row and for the nMOS at 2 um, which means a constant n fits those devices best, and phi is then not fixed by the data. `truebias model DEVICE --corner C --temp T --l L` prints any fit row, for the corners, temperatures and lengths of the grid only.

Note that the law's triode current at a fixed overdrive over its own VT0 falls with temperature at nearly one exponent, while the tables' exponent depends on the overdrive. For the nMOS at L = 5 um and tt it is T^-1.00 at 0.2 V, T^-1.30 at 0.5 V and T^-1.39 at 0.7 V in the tables, against T^-1.22, T^-1.34 and T^-1.35 in the law (at L = 10 um, T^-0.80, T^-1.15 and T^-1.27 against T^-1.09, T^-1.21 and T^-1.21). These figures come from the law and the tables of this release by the method of the triode second source (section 4). An error of 1 % in the temperature ratio of M5's or M6's current moves a cell's box TC by about 10 %, so this is the error that remains in the sizer's TCs (docs/sizer.md, section 2).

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
| n of the fit rows | slope between 0.01 nA and 0.1 nA per square, as a fraction of the hand figure | 20 % | nMOS 14.5 %, pMOS 7.9 % |
| VT0 of the fit rows | VGS at 100 nA per square | 0.1 V | nMOS 49 mV, pMOS 35 mV |
| dVT0/dT of the law | the same threshold at -20 C and 80 C | 25 % | nMOS 15.9 %, pMOS 7.5 % |
| m of the law | mu Cox from the slope of sqrt(ID) at IC of 30 and 100 | 30 % | nMOS 22.3 %, pMOS 5.3 % |
| Triode exponent of the law | ID at VDS = 50 mV and 0.5 V over the law's VT0(T), from the tables at -20 C, 27 C and 80 C, as a power of T | 0.1 | 0.066 (nMOS ff, 10 um); nMOS tt, 5 um: T^-1.295 from the tables, T^-1.344 from the law |
| M5's conductance I_D / V_DS | operating point of the rendered cells at tt, 27 C, 3.3 V, against the law at ngspice's current with M5's gate from M6 | 10 % | bmult_a 0.851 against 0.866 uS (-1.7 %), bmult_b 0.605 against 0.605 uS (-0.05 %) |
| V_DS5 | the same operating point, against the M1-M2 pair at ngspice's current | 10 % | bmult_a 49.35 against 50.15 mV (-1.6 %), bmult_b 68.77 against 70.36 mV (-2.3 %) |
| RMS error | recomputed from the rounded figures of the model file | 5 % | passes |
| flicker A and af, nMOS and pMOS | the model's own flicker density at 1 Hz and its exponent efo, at the lowest and highest bias of each device | 2 %, 1 % | passes |

The relative errors of n, dVT0/dT and m divide by the hand figure. The limits of n (20 %) and m (30 %) were set after the data had been seen. Both are still tight enough to catch a factor of 2 or a swapped sign, but they are no independent bound on the fit. The slope and m checks run on the law rows (L = 2, 5 and 10 um), the others on every fit row. The triode exponent and the operating point also refuse a figure of the other sign. The operating point is that of the proof's deck (the M5 current of its first unit, and the node between M2 and M5), and the model is solved at ngspice's current, so it tests M5, M6 and the pair apart from the loop.

The two gm misses lie at the minimum of a pMOS drain current at VDS = 3.6 V, where a falling leakage meets the rising channel current and gm crosses zero, so a gap of 1e-16 S is 2 % of the slope.

The 10 mV case fails as it must, but only by 0.08 %, because the error of a 10 mV central difference is about (10 mV / n U_T)^2 / 6, which is 2.1 % at -20 C for n = 1.3, and not 7 % as the plan estimated.

## 5 Matching

The mismatch coefficients of sg13_hv_nmos and sg13_hv_pmos are read from the kit by `make characterise` and are not typed into the project. sg13g2_moshv_mismatch.lib holds them, and sg13g2_moshv_mod_mismatch.lib draws delvto and factuo of every instance with sigma = A / sqrt(m W L), W and L in um. The reader refuses a kit whose model file draws them in any other form or whose section mos_tt_mismatch does not include both files. It writes the coefficients to build/char/matching.toml together with the file they came from. The table gives the coefficients of this kit.

| Device | A_VT (mV um) | A_beta (% um) | W and L sigma per instance (nm) |
| --- | --- | --- | --- |
| sg13_hv_nmos | 7.0 | 0.50 | 3 |
| sg13_hv_pmos | 4.5 | 0.40 | 3 |

A Monte Carlo in `make characterise` confirms each coefficient in section mos_tt_mismatch at 27 C, with 400 pairs of unit devices per deck, one deck per device and length, and fixed seeds. Each device is diode-connected and carries 10 nA and then 10 uA per square. The two VGS differences of a pair give delta VT and delta beta / beta through dVGS = dVT - (dbeta / beta) / (gm/ID), with gm/ID taken from a nominal device at each current. Each sigma must lie within 15 % of sqrt(2) times the figure of one device. The table gives the figures that tests/test_matching.py prints under `pytest -s`.

| Device | L (um) | sigma(dVT), kit (mV) | Monte Carlo (mV) | sigma(dbeta/beta), kit (%) | Monte Carlo (%) |
| --- | --- | --- | --- | --- | --- |
| sg13_hv_nmos | 5 | 6.26 | 6.06 | 0.447 | 0.453 |
| sg13_hv_nmos | 10 | 4.43 | 4.37 | 0.316 | 0.318 |
| sg13_hv_pmos | 5 | 2.85 | 2.92 | 0.253 | 0.245 |
| sg13_hv_pmos | 10 | 2.01 | 1.87 | 0.179 | 0.183 |

Note that the kit also draws W and L of every instance with a sigma of 3 nm, once per instance whatever m is. The confirmation decks set these draws to zero, because at the unit widths they outweigh the factuo term, and the sizer's mismatch model adds them per netlist instance (docs/sizer.md, section 6). With them on, sigma(dbeta/beta) of a unit pair is 0.83 % for the nMOS at both lengths and 0.43 % to 0.49 % for the pMOS, while sigma(dVT) stays within 8 % of the kit figure. These last figures come from one run of matching.confirm with the W and L draws left on, and no test makes them.

## 6 Run time

`make bench-char` runs the whole grid on every core and then the same kind of point as one deck for each bias point on a small subset (both devices, tt, 27 C, VDS = 1 V, L = 10 um, VGS every 100 mV). It is not a timed test, and its figures are given in the release notes of each change.

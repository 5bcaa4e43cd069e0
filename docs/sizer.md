# Sizer of the beta-multiplier pair

## 1 Design

The sizer chooses the sizes of bmult_a and bmult_b, the weights alpha and beta of the core's subtraction I_REF = alpha I_A - beta I_B, and the output mirror. `make proof` then compares its predictions with ngspice on the rendered cells. It reads design/targets.toml, which a user edits, and model/ekv_fit.toml, the fitted Appendix C model of "Research on area-efficient, low power reference circuit". It writes design/nanobias.toml, which is generated and committed. `make size` runs it, and .ci/run runs `make size-check`, which sizes again into build/size and fails when the result differs from the committed file.

The steps are listed below with the module of truebias that holds each. Data flows one way, from the targets and the model to the design file, and truebias/sizer.py only calls the steps in order and writes the file. The model solves every candidate, and ngspice then sweeps the candidates that the model keeps, because the model cannot rank the TCs (section 2).

| Step | Work | Engine | Module |
| --- | --- | --- | --- |
| Loop | Solves each subcircuit at the five corners from -20 C to 80 C in 5 C steps and at 27 C. The unknown is the loop current; M1 and M2 share their pinch-off voltage and take the fit rows of each temperature, M2's source sits at V_DS5 above its bulk, M5 and M6 take the strong-inversion law, M5 is evaluated with both IF and IR, and M6 sets the gate of M5. The working state is the first fall of I5 / I - 1 through zero on a log grid from 1 pA, refined in log I by SciPy's elementwise root finder. | model | loop, search |
| Window | Keeps a subcircuit when V_DS5 lies within 1 to 2 times U_T ln(K2/K1) and the gate of M6 at least 1 V under 3.0 V at every corner and temperature, with 5 nA to 50 nA at tt and 27 C. | model | search |
| Pairs | For every ordered pair whose A is flatter at every corner, the gain G that minimises the box TC of G I_A / I_A(27) - (G - 1) I_B / I_B(27) at tt is found by golden section, since that TC is convex in G. The same r = beta / alpha then gives the box TC at the other four corners. Pairs are ranked by the worst corner and then by the lower G, within G <= 9, the supply budget of 1.15 uA and weights that whole units can build. | model, then ngspice currents | weighting, pairing |
| Screen | Renders each subcircuit to be screened with the cell template and sweeps it from 27 C to 80 C and from 27 C to -20 C in 1 C steps at every corner, seeded with the model's node voltages, and applies the same window. The short screen takes the subcircuits of the model's 40 best pairs and a control of one in ten of the others, drawn with a fixed seed. The pairs are ranked again on the ngspice currents, and the Spearman rank correlation of the model's and ngspice's worst-corner TC over every pair that both keep is printed. The short screen stands only when that correlation is at least 0.8 and no pair with a control subcircuit beats the best pair of the model's subcircuits; otherwise every other usable subcircuit is screened, and the correlation is printed again over the full screen. | ngspice, one run a folder and a worker | search, screen, pairing |
| Whole units | Every even mirror count d from 8 to 16 with copy counts rounded to whole units of at least 8 is tried. For each, both unit lengths of M5 are solved again by Newton steps on the end-to-end slope and the core current, put on a 0.01 um grid, and the neighbouring grid pair with the least box TC and a core within 2 % of 20 nA is kept. The choice with the least box TC wins. | ngspice at tt | rounding |
| Trim | Sweeps the two chosen cells at every corner and picks alpha and beta units (8 to 64 copies of the 14 mirror units) and an output ratio of 1 to 10 that give the least worst-corner box TC with the output within 2 % of 100 nA at tt. Written under [trim], and used for [core]. The trim and the pair ranking use one box TC function. | ngspice, the sweep of the final check | trim, weighting |
| Output | Output mirror devices are 10 um units in series until gm/ID is at most 8 /V, at the trimmed core current. | model | stage |
| Predictions | Written under [prediction] from the model at the chosen sizes and the weights of the whole-unit step, so that the proof shows the model's own error. gm is I_S q / (n U_T) of the charge-sheet join, and the line figure is G times the supply slope of A less G - 1 times that of B, since both currents rise together with the supply. The output ratio is the trimmed one. | model | sizer, stage, floorplan |

Every unit lies within 19 um of a tie, 1 um inside the kit's 20 um latch-up rules LU.a and LU.b. The layout writer puts tap rows into each array for that, so the sizer picks the row count whose ring is nearest to square, from the layout writer's own geometry, and the area figure is the layout writer's bounding box of each cell.

## 2 Model against simulation

The model solves the loop with M1 and M2 on the fit rows of each temperature and M5 and M6 on the strong-inversion law (docs/characterisation.md, section 1). It now puts the currents, gm and line of the built pair within the proof's tolerances, and TC_B within 25 %, but TC_A is 33 % high and TC_B - TC_A has the wrong sign (section 4). The weighted output is set by that difference, so the model still cannot rank the pairs, and ngspice screens every subcircuit that the model keeps (section 3).

The error was traced on the cells of the committed design at tt. At the current that ngspice gives each cell, the table compares the model's parts with ngspice from -20 C to 80 C. The pair's V_DS5 and M5 at the simulated gate are within 2 % at 27 C, and so is M5's conductance (docs/characterisation.md, section 4), but the law's M6 gate rises 11 mV to 14 mV too much over the range, and in bmult_b the law's M5 needs a drop that rises 5 % too fast.

| Part, at ngspice's current | bmult_a model | bmult_a ngspice | bmult_b model | bmult_b ngspice |
| --- | --- | --- | --- | --- |
| V_DS5 of the pair, -20 C, 27 C, 80 C (mV) | 42.17, 49.35, 57.14 | 43.02, 50.15, 58.16 | 58.60, 68.77, 79.51 | 60.28, 70.36, 81.50 |
| Drop of M5 at the simulated gate, 80 C over -20 C | 1.353 | 1.352 | 1.417 | 1.352 |
| Gate of M6, rise from -20 C to 80 C (mV) | 95.8 | 84.9 | 64.6 | 51.1 |

The loop current goes about as the square of V_DS5 over M5's conductance, so an error of 1 % in the temperature ratio of that conductance moves the current's ratio by about 2 % and a cell's box TC by about 10 %. The attempts on the TC rows are listed below with their TCs at tt against ngspice's 1 734 ppm/C (TC_A), 2 296 ppm/C (TC_B) and 562 ppm/C (TC_B - TC_A) on the cells of the previous release. Each was run on the tables of this release by a study script outside the project, apart from the one marked as built.

| Attempt | I_A, I_B | TC_A, TC_B | TC_B - TC_A (ppm/C) |
| --- | --- | --- | --- |
| C.2 join, m and VT0 slope fitted jointly on the weak-inversion fit at 27 C | -23 %, -20 % | +84 %, +40 % | -270 to +330 over these attempts |
| C.2 join, with the slope factor on the pinch-off voltage (phi) | +2.3 %, +7.4 % | +56 %, +19 % | as above |
| C.2 join with phi, M1 and M2 on the fit rows of each temperature | +10 %, +20 % | +17 %, -23 % | as above |
| Charge-sheet join, phi and dn/dT, M1 and M2 on the fit rows, I_S of the pair on a power of T (built) | -9.2 %, -7.7 % | +33.2 %, -11.2 % | -269 |
| As built, law fitted from IC = 1 or IC = 3 up | -4.7 %, -2.2 % (IC 1) | -64 %, -98 % (IC 1); -52 %, -87 % (IC 3) | -574, -539 |
| As built, with a slope of phi in temperature | -9.2 %, -7.6 % | +46.9 %, +0.8 % | -232 |
| As built, one law on the triode rows for M5 and one on saturation for M6 | +2 % to -14 % | -9 % to +24 %, -51 % to +504 % | -434, +135, +11 724 (from IC 1e-3, 1, 10) |
| As built, with a mobility reduction 1 / (1 + theta(T) VP) | -9.1 %, -7.6 % | +34.1 %, -10.1 % | -260 (theta fitted to 0.007 /V and 0) |

The TCs swing widely with the window and the split of the fit, so the remaining error lies in the law's form and not in a fitted term. The law follows the tables' triode exponent at 0.5 V overdrive within 0.05, but the tables' exponent changes with the overdrive and the law's does not (docs/characterisation.md, section 1), and a difference of 10 mV in M6's gate over 100 C is 1 % of its overdrive. TC_A and TC_B - TC_A stay listed as misses with these attempts, and the weights are finished in simulation as before.

## 3 Results

The five best pairs in the model and in ngspice are listed below, with the box TC in ppm/C at each corner with the weighting of tt and the supply estimate I_DD in uA. The figures are printed by the `make size` run that wrote the committed design file, and every .ci/run prints them again in `make size-check`.

| Rank | A | B | I_A (nA) | I_B (nA) | G | tt | ss | ff | sf | fs | Worst | I_DD |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| model 1 | K=8 M1=4x10 M5=5x9 M6=10x10 | K=5 M1=4x5 M5=5x9 M6=24x10 | 19.66 | 41.28 | 7.70 | 50 | 152 | 144 | 107 | 143 | 152 | 1.017 |
| model 2 | K=8 M1=4x10 M5=5x9 M6=10x10 | K=4 M1=4x5 M5=4x9 M6=18x10 | 19.66 | 33.47 | 7.10 | 45 | 149 | 152 | 97 | 144 | 152 | 0.981 |
| model 3 | K=8 M1=4x10 M5=5x9 M6=10x10 | K=3 M1=4x5 M5=3x9 M6=14x10 | 19.66 | 27.71 | 6.95 | 44 | 150 | 154 | 95 | 143 | 154 | 0.961 |
| model 4 | K=5 M1=4x10 M5=3x9 M6=6x10 | K=3 M1=4x5 M5=3x9 M6=18x10 | 18.36 | 43.58 | 6.36 | 66 | 154 | 153 | 117 | 152 | 154 | 0.993 |
| model 5 | K=8 M1=4x10 M5=5x9 M6=10x10 | K=6 M1=4x5 M5=5x9 M6=20x10 | 19.66 | 40.09 | 7.05 | 46 | 148 | 155 | 96 | 145 | 155 | 1.000 |
| ngspice 1 | K=5 M1=4x5 M5=5x9 M6=24x10 | K=8 M1=2x5 M5=5x9 M6=14x10 | 45.73 | 45.50 | 4.20 | 14 | 27 | 27 | 20 | 12 | 27 | 1.038 |
| ngspice 2 | K=3 M1=4x5 M5=3x9 M6=18x10 | K=8 M1=1x5 M5=6x9 M6=14x10 | 48.89 | 34.57 | 3.72 | 9 | 24 | 28 | 13 | 17 | 28 | 1.005 |
| ngspice 3 | K=5 M1=2x5 M5=6x9 M6=24x10 | K=8 M1=1x5 M5=4x9 M6=8x10 | 34.83 | 47.07 | 2.94 | 11 | 22 | 32 | 10 | 19 | 32 | 0.984 |
| ngspice 4 | K=6 M1=4x10 M5=5x9 M6=16x10 | K=4 M1=1x10 M5=4x9 M6=8x10 | 46.53 | 24.49 | 2.25 | 9 | 13 | 32 | 10 | 12 | 32 | 0.938 |
| ngspice 5 | K=5 M1=4x5 M5=5x9 M6=24x10 | K=6 M1=2x5 M5=5x9 M6=16x10 | 45.73 | 39.11 | 4.08 | 17 | 32 | 19 | 24 | 14 | 32 | 1.016 |

The model keeps 520 of the 1 920 subcircuits, and 429 of them pass the ngspice screen. The short screen took the 31 subcircuits of the model's 40 best pairs and a control of 49 of the other 489, and gave a rank correlation of 0.3745 over 354 pairs. A control pair reached 32 ppm/C against 80 ppm/C for the best pair of the model's subcircuits, so the sizer screened the other 440 subcircuits, and the correlation over all 16 763 screened pairs is 0.4068. The model's best pairs are not among ngspice's, and its cell B of the first pair is ngspice's cell A.

The first ngspice pair is built. Its ideal weights are 1.8355 and 1.4054, and the whole-unit choices gave the figures below. The residual is the rounding error of each weight times G, and the box TCs are at tt.

| Weights | Residual x G, A | Residual x G, B | Box TC rounded (ppm/C) | After the re-solve (ppm/C) | M5 units of A and B (um) |
| --- | --- | --- | --- | --- | --- |
| 22/12, 17/12 | -0.50 % | +3.36 % | 64 | 45 | 9.23, 9.24 |
| 26/14, 20/14 | +4.94 % | +6.91 % | 37 | 32 | 9.14, 9.13 |
| 18/10, 14/10 | -8.12 % | -1.62 % | 111 | 59 | 9.32, 9.35 |
| 15/8, 11/8 | +9.03 % | -9.08 % | 250 | no grid pair keeps the core within 2 % | |
| 29/16, 22/16 | -5.26 % | -9.08 % | 61 | 112 | 8.76, 8.77 |

With 26/14 and 20/14, ngspice puts the core at 19.80 nA (-1.02 %) with box TCs of 32, 52, 22, 41 and 26 ppm/C at tt, ss, ff, sf and fs. These are figures of the two rendered cells weighted in arithmetic. The core itself is not drawn yet.

The trim then chose 22/14 and 17/14 with an output ratio of 6, which gives a core of 16.52 nA, 99.11 nA out at tt and box TCs of 45.7, 45.5, 25.5, 46.7 and 37.3 ppm/C at tt, ss, ff, sf and fs, a worst corner of 46.7 ppm/C against 52 ppm/C for the weights of the whole-unit step. The bench bmult_pair of `signoff run` sweeps the extracted cells with these weights in 1 C steps and gives 45.9, 45.2 (ss_cold), 25.0 (ff_hot), 46.7 and 37.4 ppm/C, against the specification's 400 ppm/C and the stretch limit of 100 ppm/C. Two rows of the design's own hold the trim's result in `signoff run`: the pair's output at 27 C within 5 % of the trim's core current at tt (bmult_pair_current), and its box TC at most 150 ppm/C at every corner (bmult_pair_tc_target). They are tighter than the specification and never take the place of its rows. The fault trim_beta_short sets the trim's beta to 16/14 in a copy of the design file, and bmult_pair_current must fail on it.

The predictions are listed below. They are the model's figures at the chosen sizes, and the line, noise and area figures come from the gds tables, the flicker fit and the layout writer.

| Name | Value | Meaning |
| --- | --- | --- |
| i_a_na, i_b_na | 39.25, 39.11 | I_A and I_B at tt, 27 C, 3.3 V |
| weight_a, weight_b | 1.857, 1.429 | 26/14 and 20/14, before the trim |
| gain_g | 4.282 | alpha I_A / I_REF |
| i_core_na | 17.02 | alpha I_A - beta I_B |
| output_ratio | 6 | the trimmed ratio that [core] builds |
| tc_a_ppm, tc_b_ppm | 2 323, 2 053 | box TC, -20 C to 80 C |
| tc_diff_ppm | -269.5 | TC_B - TC_A |
| tc_ppm_tt .. tc_ppm_fs | 3 150 to 3 236 | box TC of the weighted output |
| gm_m1_us, gm_m2_us | 0.8605, 1.049 | of bmult_a |
| line_pct_v | 0.0151 | with the loop factor 2 / ln(K2/K1), G times A less G - 1 times B |
| inoise_na | 0.585 | mirror noise, 10 Hz to 100 kHz, with the trimmed units |
| isupply_ua | 1.001 | |
| area_um2 | 72 210 | both cells as drawn and the trimmed core's arrays without routing |

The weighted TC predictions miss by two orders of magnitude, because the model's TC_B - TC_A has the wrong sign (section 2).

## 4 Proof

`make proof` reads the [prediction] and [trim] tables and the rendered netlists of build/cells, sweeps both cells from -20 C to 80 C at every corner, takes the operating point and a supply sweep of each at tt, and prints one row for each figure. The model's currents and gm must agree within 15 %, the TCs of the subcircuits within 25 %, the weighted TC within 150 ppm/C and the line figure within 30 %. These weighted figures use the predicted weights. The trim's own core current and box TCs are compared on the same sweeps with the trim's units, within 2 % and 10 ppm/C, because both come from ngspice on the same netlists and temperature grid. A miss that is understood is listed in tests/proof_misses.txt with its error and reason, and it must keep that error within the same tolerance, so that a new fault on top of a known model error is still caught. An unlisted or moved miss, a listed row that no longer misses, a failed or garbled simulation, a cell out of its working state at any point of the sweeps, a weighted output at or below zero, a missing figure or a missing prediction fails the proof. .ci/run runs it.

The first table is the output of `make proof` on this release, after `make size` with the model of this release. The second gives the same rows on main at 03b1c3f, before the strong-inversion law, from the proof of that release.

| Figure | Corner | Predicted | Simulated | Error | Tolerance | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| i_a_na | tt | 39.25 | 43.25 | -9.2 % | 15 % | pass |
| i_b_na | tt | 39.11 | 42.36 | -7.7 % | 15 % | pass |
| i_core_na | tt | 17.02 | 19.77 | -13.9 % | 15 % | pass |
| gm_m1_us | tt | 0.8605 | 0.9219 | -6.7 % | 15 % | pass |
| gm_m2_us | tt | 1.049 | 1.162 | -9.7 % | 15 % | pass |
| tc_a_ppm | tt | 2323 | 1744 | +33.2 % | 25 % | listed miss |
| tc_b_ppm | tt | 2053 | 2312 | -11.2 % | 25 % | pass |
| tc_diff_ppm | tt | -269.5 | 568.2 | -147.4 % | 25 % | listed miss |
| tc_ppm_tt | tt | 3207 | 30.94 | +3176 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_ss | ss | 3236 | 50.82 | +3185 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_ff | ff | 3150 | 21.34 | +3129 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_sf | sf | 3204 | 39.89 | +3164 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_fs | fs | 3177 | 25.45 | +3152 ppm/C | 150 ppm/C | listed miss |
| line_pct_v | tt | 0.01511 | 0.01493 | +1.2 % | 30 % | pass |
| trim_i_core_na | tt | 16.52 | 16.52 | +0.0 % | 2 % | pass |
| trim_tc_ppm_tt .. trim_tc_ppm_fs | each | 45.69, 45.52, 25.49, 46.7, 37.34 | the same to 0.05 ppm/C | | 10 ppm/C | pass |
| sigma_i_a_pct | tt | 11.5 | 12.88 | -10.7 % | 25 % | pass |
| sigma_i_b_pct | tt | 13.4 | 13.94 | -3.9 % | 25 % | pass |
| sigma_tc_a_ppm | tt | 441.3 | 731.8 | -39.7 % | 25 % | listed miss |
| sigma_tc_b_ppm | tt | 531.6 | 787.5 | -32.5 % | 25 % | listed miss |
| yield_pct | tt | 26.67 | 6.667 | +20.0 points | 16.1 points | listed miss |
| core_iout_na | tt | 102.1 | 99.06 | +3.1 % | 15 % | pass |
| core_tc_ppm | tt | 3207 | 44.98 | +3162 ppm/C | 150 ppm/C | listed miss |
| trim_core_iout_na | tt | 99.11 | 99.06 | +0.1 % | 2 % | pass |
| trim_core_tc_ppm | tt | 45.69 | 44.98 | +0.7 ppm/C | 10 ppm/C | pass |
| inoise_na | tt | 0.585 | 1.142 | -48.8 % | 30 % | listed miss |
| startup_na | ff_hot | 0.03819 | 0.1429 | -73.3 % | 10 % | listed miss |
| top_startup_us | ss_cold | 284.3 | 296.5 | -4.1 % | 20 % | pass |
| line_src_pct_v | tt, ff_hot | 0.1077 | 0.108, 0.07648 | -0.3 %, +40.8 % | 30 % | pass, listed miss |
| line_snk_pct_v | tt, ff_hot | 0.01798 | 0.01806, 0.03151 | -0.4 %, -42.9 % | 30 % | pass, listed miss |
| area_um2 | drawn | 2.125e+05 | 2.125e+05 | -0.0 % | 15 % | pass |

| Figure | Predicted at 03b1c3f | Simulated | Error | Verdict |
| --- | --- | --- | --- | --- |
| i_a_na, i_b_na | 33.31, 34.12 | 43.42, 42.59 | -23.3 %, -19.9 % | listed misses |
| i_core_na | 13.12 | 19.76 | -33.6 % | listed miss |
| gm_m1_us, gm_m2_us | 0.7335, 0.8778 | 0.9248, 1.166 | -20.7 %, -24.7 % | listed misses |
| tc_a_ppm, tc_b_ppm | 4905, 4955 | 1734, 2296 | +182.9 %, +115.8 % | listed misses |
| tc_ppm_tt .. tc_ppm_fs | 4707 to 4743 | 19.5 to 47.7 | +4667 to +4720 ppm/C | listed misses |
| line_pct_v | 0.06961 | 0.01489 | +367.3 % | listed miss |

The currents, gm, TC_B and line now pass, and TC_A, TC_B - TC_A and the five weighted TCs stay listed with their reasons (section 2). The line figure passes because the prediction now takes G times the supply slope of A less G - 1 times that of B, where it added them before. The trim's rows show that the written [trim] table belongs to the cells as rendered. With one beta unit less (16/14 for 17/14), tests/test_proof_sim.py finds every trim row moved, the core current by about 18 %.

The five rows from sigma_i_a_pct to yield_pct compare the mismatch figures of section 6 with signoff's Monte Carlo of the rendered cells. The proof runs `signoff sim signoff/nanobias.toml bmult_temp bmult_pair --corner tt --schematic --samples 30 -j JOBS --out build/proof/signoff_mc` with signoff's default seeds and reads each sample's figures from its log (spec/BENCH/tt_sample_N/run.log in that folder). sigma(I)/I is the sample standard deviation of i_a_na or i_b_na over its mean, and sigma(TC) is the sample standard deviation of tc_a_ppm or tc_b_ppm. A sample that prints a figure's name with no value is left out of that spread, and at least 27 of the 30 samples must give each figure. The yield is the share of the 30 samples of bmult_pair that print yield_pair = 1, and a sample without yield_pair counts as a failed die. The line above the proof's table gives the number of samples behind each figure. The spreads must agree within 25 %, and the yield within two binomial sigmas of 30 samples. signoff sim ends with status 1 when a sample's run is voided, as a die out of its working state is, and the count of samples then decides. Any other status, a missing log, a garbled, nan or infinite figure, a figure that no sample printed and a yield_pair other than 0 or 1 each fail the proof. In this release sample 29 of bmult_temp takes cell A out of its working state, so I_A and TC_A use 29 samples, and 2 of the 30 samples of bmult_pair pass. The TC spreads miss as the model's TCs do (section 2), and the yield misses because the model's dies carry those low TC spreads.

The six rows from core_iout_na to startup_na hold iref_core (docs/iref_core.md) to the sizer. The proof runs core_dc, core_temp and core_noise at tt and core_dc at ff_hot with `signoff sim ... --schematic`, each run required to pass. The core's current at tt is held to the model's core current times the output ratio within 15 %, and its box TC to the model's weighted TC within 150 ppm/C, which misses as tc_ppm_tt does. The trim's output current and TC at tt hold within 2 % and 10 ppm/C, so the drawn subtraction and output mirrors follow the arithmetic of the trim. The sizer's noise holds the mirrors only and misses the bench by half. The start-up current at ff_hot is held to a figure worked from the pull-up's sizes through the fitted weak-inversion law, within 10 % of its listed error of -73.3 %, so a bench off by a factor of 2 either way fails. Last, the proof runs core_dc over signoff's 30 samples at tt and prints sigma(IREFN) / IREFN, which judges no row: 36.1 % from the 26 samples whose output stays at 50 nA or more, against the sampled model's 66.8 % for the core. core_dc voids a sample under 50 nA, so the printed spread leaves out the low tail.

The last six rows hold iref_top and its window (section 7). The start-up estimate is held against the startup bench at ss_cold within 20 %, taking the slowest of the eight outputs. The line figure of each kind is held against the line bench at tt and ff_hot within 30 %, taking the largest of the four sources or sinks; it reads the device tables at tt and 27 C, so the ff_hot rows are listed misses. The sizer's area is held against the bounding box of build/gds/iref_top.gds, read with KLayout, within 15 %. These runs are `signoff sim ... --schematic` at tt, ss_cold and ff_hot, each required to pass.

The fault template_ratios_swapped of signoff/nanobias.toml patches a copy of the renderer so that each cell takes the other cell's K2/K1 (M2 of 32 units in bmult_a and 10 in bmult_b), re-renders and runs `make proof`. In `signoff run` of this release the proof fails with bmult_b out of its working state (V_DS5 of 0.90 to 0.91 times U_T ln(K2/K1) of the design), and the clean copy passes. The fault is judged by that message, so a later check of the proof cannot catch it in place of the window.

Two damaged copies of model/ekv_fit.toml test the proof against a model error, each applied by tests/test_proof_sim.py to a copy. With the nMOS law's m at tt set to 0.76 at L = 5 um and 10 um (tests/cases/model_m_weak.patch), the predicted TC_A moves from 2 323 to 4 228 ppm/C, and `proof.main` on a design copy with the moved predictions fails with tc_a_ppm at +142.4 % where +33.2 % is listed. With m lowered so that 2 - m grows by 5 % (tests/cases/model_tc_a_slope.patch), TC_A moves by +8.1 % and the weighted TC at tt by 95 ppm/C, both inside their tolerances, so the proof does not flag it. That case is kept as an expected failure of tests/test_proof_sim.py. The trim, run on sweeps seeded by the damaged model, still picks 22/14, 17/14 and 6 with 45.7 ppm/C at tt.

## 5 Speed

`make bench-size` times the model search over all 1 920 candidates at tt against one ngspice deck a candidate for 12 candidates spread over those that hold the working state, and then the short and the full screen of the sizer side by side. It is a benchmark and not a test. One run on 8 cores of an otherwise idle machine, made for this release, gave 1.761 ms a candidate for the model (0.420 ms with the model of the previous release) and 0.20 s to 0.66 s a candidate for ngspice, a ratio of 115 to 373. The short screen took 11.4 s for 80 subcircuits and the full screen 72.4 s for 520, with rank correlations of 0.3745 and 0.4068, and the 80 subcircuits of both gave the same currents. The model is now closer in current, for example 42.85 nA against 55.33 nA for K2/K1 = 4, M1 4 x 10 um, M5 3 x 9 um, M6 10 x 10 um, but it still misses by up to 30 % on some candidates.

`time make size` took 2 min 13 s on 8 cores for this release, against 2 min 26 s for the previous release (bfcfafc) on the same machine and tables, each the only job running. Most of it is the 2 600 screening runs of the full screen, which the short screen would cut to 400 where the model's rank correlation allows it.

## 6 Mismatch

The sizer predicts the spread of both cells and of the weighted core from the kit's matching coefficients (docs/characterisation.md, section 5). The loop is solved again with a threshold step of 1 mV and a current-factor step of 1 % on each current-setting device in turn, and the central differences give each offset's effect on I_A(T) and I_B(T) at every temperature. M1 and M2 share their gate, so their thresholds act through the difference of their pinch-off voltages. The pMOS mirror enters as the errors of the currents into M1 and M6 against the diode MP2, each gm / I times a threshold difference less a current-factor difference. The cascodes pass the current of the device under them and are left out. The alpha and beta copies mirror each cell's MP2 and carry their own offsets, and iref_core's 1:1 mirror of beta I_B and its IREFN mirror each add a ratio error of the same form, on the beta branch and on the output. Each device's sigma is A / sqrt(m W L), with the kit's W and L draws added once per netlist instance.

From that linear model, 4 000 dies are drawn with a fixed seed, and each die's weighted core is formed over temperature. The model's own TCs miss (section 2), and its TC_B - TC_A has the wrong sign, so no weighting cancels its nominal TC. The dies therefore carry the model's relative sensitivities about ngspice's nominal currents of the same cells. A die whose core reaches zero is lost, counts as failed and takes an infinite TC. The figures are the yield at 400 ppm/C, the 90th-percentile box TC and sigma(I)/I of the core at 27 C. The table compares the model with signoff's Monte Carlo of bmult_temp on the cells of this release (`signoff sim signoff/nanobias.toml bmult_temp --corner tt --schematic --samples 30`, of which 29 samples gave I_A and TC_A and 30 gave I_B and TC_B).

| Figure at tt | Model, 4 000 dies | signoff, 30 samples |
| --- | --- | --- |
| sigma(I_A) / I_A | 11.5 % | 12.9 % |
| sigma(I_B) / I_B | 13.4 % | 13.9 % |
| sigma(TC_A) | 441 ppm/C | 732 ppm/C |
| sigma(TC_B) | 532 ppm/C | 788 ppm/C |

The current spreads agree within 11 %, but the TC spreads are 33 % to 40 % low, which is the temperature error of the model of section 2 seen through its offsets. The same command with both benches is the proof's Monte Carlo (section 4), and the samples that `make proof` on this tree left give the same four figures, so the current spreads pass and the TC spreads are listed misses. For the weighted core of the built pair, with iref_core's own mirrors, the model gives sigma(I)/I of 66.8 %, 298 of the 4 000 dies reach zero, 26.7 % are at or under 400 ppm/C, and the 90th percentile is 8 185 ppm/C (`make size` of this release). The proof's 30 samples of bmult_pair on the schematics give 2 of 30 (6.7 %), outside the binomial spread and listed as a miss, and bmult_pair's yield row 4 of 30 on the extracted cells (docs/bmult.md, section 4).

The sizer's objective starts from the five best ngspice pairs within 150 ppm/C at every corner and scales each in three ways, all set in [mismatch] of design/targets.toml. The unit count of M1 and M2 is multiplied by every pair_scale (1, 2, 4 and 8). Both the unit count and the length of M1 and M2 are then multiplied by every length_scale (1 and 2), which keeps W/L and so the inversion of both devices, multiplies their gate area by the square of the scale and divides their offsets by the scale. Last, the pMOS mirror takes every count of mirror_units (14, 16, 24 and 32), and the alpha and beta copies scale with it. The mirror count does not enter the model's loop, because MP1, MP2 and MP3 scale together, but it changes the rendered cell, so every scaled cell is swept in ngspice at every corner and every mirror count. A scaled pair is kept only if both cells keep the working state and the current window of 5 to 50 nA at tt, a weighting still holds 150 ppm/C at every corner, and both copies lie within 8 to 64 units (units_min and copy_max of [core]). Among those within 60 000 um2 for the two cells, the pair of least 90th-percentile TC is taken, but only among pairs whose core stays within sigma(I)/I of 10 %, where the linear model holds. Where none does, the goal is out of reach, and the best nominal pair is kept.

A scaled length must be one that the model is fitted at, because the sensitivities come from the fit rows of each length. The nMOS fit holds 0.45, 0.6, 1, 2, 5 and 10 um, so length_scale 2 takes M1 of 5 um to 10 um. The pair with M1 of 10 um (K=6 and K=4) would need 20 um, past both the fit and the longest unit that the design file takes, so the sizer prints that and leaves length_scale 2 out for it. length_scale holds whole numbers, so no length between the fitted ones is tried.

The table gives the front printed by `taskset -c 2,3,4 make JOBS=3 size`, which left design/nanobias.toml unchanged, and `make size-check` printed the same front. Scale gives pair_scale and length_scale, and each row lists its figures at the mirror counts of the MP column, in that order.

| Pair | Scale | MP | G | Area (um2) | sigma(I)/I (%) | Yield at 400 ppm/C (%) | 90th percentile (ppm/C) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| K=3 M1=4x5 M5=3x9 M6=18x10 and K=8 M1=1x5 M5=6x9 M6=14x10 | 1, 1 | 14, 16, 24, 32 | 3.72 | 46 071, 50 947, 56 052, 62 307 | 91.8, 91.4, 90.4, 89.8 | 19.6, 19.6, 19.9, 20.0 | infinite |
| K=5 M1=2x5 M5=6x9 M6=24x10 and K=8 M1=1x5 M5=4x9 M6=8x10 | 1, 1 | 14, 16, 24, 32 | 2.94 | 47 369, 52 347, 57 512, 62 172 | 69.4, 69.1, 68.3, 67.8 | 26.0, 26.1, 26.5, 26.9 | 12 333, 11 872, 11 134, 11 064 |
| K=5 M1=4x5 M5=5x9 M6=24x10 and K=6 M1=2x5 M5=5x9 M6=16x10 | 1, 1 | 14, 16, 24, 32 | 4.08 | 48 052, 52 722, 58 052, 64 498 | 70.8, 70.4, 69.4, 68.8 | 24.6, 24.8, 25.2, 25.7 | 13 756, 13 554, 12 968, 11 667 |
| K=5 M1=4x5 M5=5x9 M6=24x10 and K=8 M1=2x5 M5=5x9 M6=14x10 (built) | 1, 1 | 14, 16, 24, 32 | 4.20 | 48 281, 52 951, 58 298, 66 041 | 68.3, 67.9, 66.8, 66.2 | 24.9, 25.1, 25.9, 26.3 | 11 295, 11 207, 9 683, 9 210 |
| K=6 M1=4x10 M5=5x9 M6=16x10 and K=4 M1=1x10 M5=4x9 M6=8x10 | 1, 1 | 14, 16, 24, 32 | 2.25 | 50 655, 55 434, 59 364, 65 907 | 48.0, 47.6, 46.5, 45.8 | 17.5, 17.7, 19.0, 19.3 | 6 159, 5 947, 5 524, 5 286 |
| K=3 M1=16x10 M5=3x9 M6=18x10 and K=8 M1=4x10 M5=6x9 M6=14x10 | 2, 2 | 14, 16, 24 | 3.57 | 61 755, 67 512, 71 323 | 36.5, 35.9, 34.2 | 52.4, 53.0, 55.1 | 1 222, 1 178, 1 076 |
| K=5 M1=16x10 M5=5x9 M6=24x10 and K=6 M1=8x10 M5=5x9 M6=16x10 | 2, 2 | 14, 16, 24 | 4.03 | 71 214, 77 050, 80 526 | 31.9, 31.2, 29.4 | 56.1, 57.3, 59.8 | 1 057, 1 012, 923 |
| K=5 M1=16x10 M5=5x9 M6=24x10 and K=8 M1=8x10 M5=5x9 M6=14x10 | 2, 2 | 14, 16, 24 | 4.05 | 73 860, 77 155, 80 635 | 30.7, 30.1, 28.3 | 57.0, 57.8, 60.8 | 1 000, 973, 888 |

Three ways of scaling have been tried, and the run above holds all three.

1. Unit count alone (pair_scale 2 to 8, length_scale 1). Every such pair is left out, because no weighting holds 150 ppm/C at every corner. With M1 and M2 two to eight times wider the cells' TCs move too far, as M1 and M2 go deeper into weak inversion.
2. Constant inversion (length_scale 2). With pair_scale 1 no pair is kept. K=5 M1=8x10, K=8 M1=4x10 and K=3 M1=8x10 pass 50 nA at tt (51.1, 54.3 and 56.6 nA at 27 C with 14 mirror units, in the sweep tables under build/size/scaled), and K=8 M1=2x10 M5=4x9 M6=8x10 leaves the working state, with V_DS5 above 2 U_T ln(K2/K1) from -20 C to -15 C at tt. With pair_scale 2 as well, three pairs hold the margin and the current window. They spread by 28 to 37 % and put 52 to 61 % of dies at 400 ppm/C, but they take 61 755 to 80 635 um2, all past the budget.
3. Mirror count (mirror_units 14 to 32). The mirror moves the spread little, because M1 and M2 set most of it. From 14 to 32 units sigma(I)/I of each unscaled pair falls by 1.6 to 2.2 points, while the area of the two cells grows by 14 800 to 17 800 um2, and 32 units put every pair past the budget. From 14 to 24 units that of the pairs of attempt 2 falls by 2.3 to 2.5 points. With 32 units the three pairs of attempt 2 need 67 to 72 copy units, past copy_max, and are left out.

The goal of 90 % of dies at 400 ppm/C is therefore out of reach within 60 000 um2. The best yield within the budget is 26.5 % (K=5 M1=2x5 and K=8 M1=1x5 with 24 mirror units, 57 512 um2), 63.5 points short of 90 %. The least spread within the budget is 46.5 % (K=6 M1=4x10 and K=4 M1=1x10 with 24 mirror units, 59 364 um2), 4.7 times the 10 % limit, so no pair is ranked and the built pair stays with its 14 mirror units. Past the budget, K=5 M1=16x10 and K=8 M1=8x10 with 24 mirror units reach 60.8 % and a spread of 28.3 % at 80 635 um2, still 2.8 times the limit. The review's figure of M1 and M2 about 31 times and the mirror about 7 times larger at G = 2 is beyond both the budget and the cells' working window, where the M1 offset of 1 mV already takes a loop with 32 units of M1 out of its window of 1 to 2 U_T ln(K2/K1). A per-die trim of beta in whole units, as the plan names, or a new search of K2/K1 and M5 and M6 with larger M1 and M2, is the next step. The figures are written under [prediction] as sigma_i_a_pct, sigma_i_b_pct, sigma_tc_a_ppm, sigma_tc_b_ppm, sigma_core_pct, yield_pct and tc_p90_ppm.

## 7 Bias tree and gate filters

The tree's mirrors are fixed by rule: each diode and copy is a pair of units in series, which holds gm/ID at or under 8 /V at 100 nA, and each line's bias diode is four units in parallel. What the sizer chooses is the gate filter of each line, a series device of whole even units and one cap_cmim. Its time constant must lie in a window. The lower end is the least tau whose filtered noise of IREFN, with the tree's copies added, stays within noise_na of [tree] in design/targets.toml, taken from ngspice's .noise of the rendered iref_core at ff, 80 C and 3.6 V through a single pole. The upper end is what startup_us leaves after the core's own settling at ss, -20 C and 3.0 V (a transient of the rendered core from 0 V), divided by ln((gm/ID) dV / 0.01) for a gate step dV of 1.2 V. One series unit's resistance is taken in ngspice at both corners with its diodes at 100 nA. Each line then takes filter_margin (1.2) times tau_min at the noise corner with cap bcs, from the fewest even series units whose capacitor stays within one MIM device, and that filter at the start-up corner with cap wcs must stay within tau_max. An empty window, or a filter past tau_max, stops the sizer with a message.

The window of this release, from `make size`, is given below. The start-up estimate, the core's settling plus ln((gm/ID) dV / 0.01) times the slower filter, is written as startup_us under [prediction].

| Figure | Value |
| --- | --- |
| IREFN noise of the core, unfiltered, ff and 80 C | 1.127 nA rms |
| tau_min for 1 nA | 15.7 us |
| The core's settling, ss and -20 C | 149.2 us |
| tau_max for 500 us | 53.4 us |
| Source filter | 2 series units, 51.4 x 51.4 um, 18.8 us (ff, bcs) and 19.4 us (ss, wcs) |
| Sink filter | 2 series units, 51.9 x 51.9 um, 18.9 us (ff, bcs) and 20.6 us (ss, wcs) |
| Start-up estimate | 284.3 us |

Both ends come from the schematic. After extraction the core is quieter and slower, so the noise end has margin and the start-up end has less than the estimate shows (docs/iref_top.md, section 4). The first cut fed IREFP's pMOS diode with one unit at the core current, and the core then settled in 206 us on the schematic, the window was 16.9 to 44.8 us, and the extracted iref_top missed the start-up row at ss_cold with 533.7 us for the sinks. The pMOS output diode and its feed now carry twice the core current (core.FEED), which charges the gate of the IREFP copies twice as fast, and that row is met.

# Sizer of the beta-multiplier pair

## 1 Design

The sizer chooses the sizes of bmult_a and bmult_b, the weights alpha and beta of the core's subtraction I_REF = alpha I_A - beta I_B, and the output mirror. `make proof` then compares its predictions with ngspice on the rendered cells. It reads design/targets.toml, which a user edits, and model/ekv_fit.toml, the fitted Appendix C model of "Research on area-efficient, low power reference circuit". It writes design/nanobias.toml, which is generated and committed. `make size` runs it, and .ci/run runs `make size-check`, which sizes again into build/size and fails when the result differs from the committed file.

The steps are listed below. The model solves every candidate, and ngspice then sweeps every candidate that the model keeps, because the model cannot rank the TCs (section 2).

| Step | Work | Engine |
| --- | --- | --- |
| Loop | Solves each subcircuit at the five corners from -20 C to 80 C in 5 C steps and at 27 C. The unknown is the loop current; M1 and M2 share their pinch-off voltage, M2's source sits at V_DS5 above its bulk, M5 is evaluated with both IF and IR, and M6 sets the gate of M5. The working state is the first fall of I5 / I - 1 through zero on a log grid from 1 pA, refined in log I by SciPy's elementwise root finder. | Appendix C model |
| Window | Keeps a subcircuit when V_DS5 lies within 1 to 2 times U_T ln(K2/K1) and the gate of M6 at least 1 V under 3.0 V at every corner and temperature, with 5 nA to 50 nA at tt and 27 C. | model |
| Screen | Renders each kept subcircuit with the cell template and sweeps it from 27 C to 80 C and from 27 C to -20 C in 1 C steps at every corner, seeded with the model's node voltages, and applies the same window. | ngspice, one run a folder and a worker |
| Pairs | For every ordered pair whose A is flatter at every corner, the gain G that minimises the box TC of G I_A / I_A(27) - (G - 1) I_B / I_B(27) at tt is found by golden section, since that TC is convex in G. The same r = beta / alpha then gives the box TC at the other four corners. Pairs are ranked by the worst corner and then by the lower G, within G <= 9, the supply budget of 1.15 uA and weights that whole units can build. | model, then ngspice currents |
| Whole units | Every even mirror count d from 8 to 16 with copy counts rounded to whole units of at least 8 is tried. For each, both unit lengths of M5 are solved again by Newton steps on the end-to-end slope and the core current, put on a 0.01 um grid, and the neighbouring grid pair with the least box TC and a core within 2 % of 20 nA is kept. The choice with the least box TC wins. | ngspice at tt |
| Trim | Sweeps the two chosen cells at every corner and picks alpha and beta units (8 to 64 copies of the 14 mirror units) and an output ratio of 1 to 10 that give the least worst-corner box TC with the output within 2 % of 100 nA at tt. Written under [trim], and used for [core]. | ngspice, the sweep of the final check |
| Output | Output mirror devices are 10 um units in series until gm/ID is at most 8 /V, at the trimmed core current. | model |
| Predictions | Written under [prediction] from the model at the chosen sizes and the weights of the whole-unit step, so that the proof shows the model's own error. The output ratio is the trimmed one. | model |

Every array keeps each unit within 19 um of its guard ring, 1 um inside the kit's 20 um latch-up rules LU.a and LU.b, because the ring is the array's only tap. The sizer picks the row count nearest to square that allows it, from the layout writer's own geometry.

## 2 Model against simulation

The Appendix C model cannot rank the candidates by TC. Of the 602 subcircuits that it keeps, 430 pass the ngspice screen. The model puts their box TC at tt between 4 093 and 5 138 ppm/C, while ngspice gives -1 515 to 5 620 ppm/C for the same cells, in an order that follows the overdrive of M6 as much as K2/K1. The model holds one mobility exponent and one VT0 slope for M5 and M6, which are of the same device and length, so each loop scales with temperature nearly as a whole. The table gives the chosen pair before the re-solve (M5 of 9 um units), from the `make size` run that wrote the committed design file.

| Figure at tt | Model | ngspice |
| --- | --- | --- |
| I_A at 27 C (nA) | 34.79 | 45.73 |
| TC_A, box (ppm/C) | 4 875 | 1 596 |
| I_B at 27 C (nA) | 35.72 | 45.50 |
| TC_B, box (ppm/C) | 4 925 | 2 096 |

The model's best pair reaches 304 ppm/C at its worst corner in the model, and its cell A (K2/K1 = 6, M1 1 x 10 um, M5 3 x 9 um, M6 4 x 10 um) is among the steepest in ngspice. The pairs are therefore ranked on the ngspice currents, and the model's predictions are kept so that the proof of the next release shows their error. tests/test_sizer_sim.py compares the predicted I_A and I_B with bmult_temp on the rendered cells at tt and lists both as misses in tests/sizer_misses.txt (33.31 nA against 43.42 nA, and 34.12 nA against 42.59 nA).

The current of each cell also falls steeply with the length of M5, about 5 % for 1 % of length, and its TC rises with it. After rounding, the balance and the core current can therefore only be restored together by moving both lengths, and the two conditions are nearly parallel, so a small rounding error needs a move of a few percent in both.

## 3 Results

The five best pairs in the model and in ngspice are listed below, with the box TC in ppm/C at each corner with the weighting of tt and the supply estimate I_DD in uA. The figures are printed by the `make size` run that wrote the committed design file, and every .ci/run prints them again in `make size-check`.

| Rank | A | B | I_A (nA) | I_B (nA) | G | tt | ss | ff | sf | fs | Worst | I_DD |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| model 1 | K=6 M1=1x10 M5=3x9 M6=4x10 | K=4 M1=4x5 M5=6x9 M6=24x10 | 17.00 | 15.14 | 6.67 | 234 | 298 | 296 | 304 | 280 | 304 | 0.910 |
| model 2 | K=6 M1=1x10 M5=3x9 M6=4x10 | K=5 M1=4x5 M5=6x9 M6=20x10 | 17.00 | 16.49 | 6.71 | 233 | 297 | 296 | 304 | 280 | 304 | 0.915 |
| model 3 | K=6 M1=1x10 M5=3x9 M6=4x10 | K=6 M1=4x5 M5=6x9 M6=18x10 | 17.00 | 18.08 | 6.72 | 233 | 297 | 296 | 304 | 280 | 304 | 0.920 |
| model 4 | K=6 M1=1x10 M5=3x9 M6=4x10 | K=5 M1=4x5 M5=5x9 M6=14x10 | 17.00 | 15.80 | 6.79 | 233 | 297 | 295 | 304 | 280 | 304 | 0.914 |
| model 5 | K=6 M1=1x10 M5=3x9 M6=4x10 | K=8 M1=4x5 M5=6x9 M6=16x10 | 17.00 | 21.29 | 6.73 | 233 | 297 | 296 | 304 | 280 | 304 | 0.929 |
| ngspice 1 | K=5 M1=4x5 M5=5x9 M6=24x10 | K=8 M1=2x5 M5=5x9 M6=14x10 | 45.73 | 45.50 | 4.20 | 14 | 27 | 27 | 20 | 12 | 27 | 1.038 |
| ngspice 2 | K=3 M1=4x5 M5=3x9 M6=18x10 | K=8 M1=1x5 M5=6x9 M6=14x10 | 48.89 | 34.57 | 3.72 | 9 | 24 | 27 | 13 | 17 | 27 | 1.005 |
| ngspice 3 | K=5 M1=2x5 M5=6x9 M6=24x10 | K=8 M1=1x5 M5=4x9 M6=8x10 | 34.83 | 47.07 | 2.94 | 11 | 22 | 32 | 10 | 19 | 32 | 0.984 |
| ngspice 4 | K=6 M1=4x10 M5=5x9 M6=16x10 | K=4 M1=1x10 M5=4x9 M6=8x10 | 46.53 | 24.49 | 2.25 | 9 | 13 | 32 | 10 | 12 | 32 | 0.938 |
| ngspice 5 | K=5 M1=4x5 M5=5x9 M6=24x10 | K=6 M1=2x5 M5=5x9 M6=16x10 | 45.73 | 39.11 | 4.08 | 17 | 32 | 19 | 24 | 14 | 32 | 1.016 |

The first ngspice pair is built. Its ideal weights are 1.8355 and 1.4054, and the whole-unit choices gave the figures below. The residual is the rounding error of each weight times G, and the box TCs are at tt.

| Weights | Residual x G, A | Residual x G, B | Box TC rounded (ppm/C) | After the re-solve (ppm/C) | M5 units of A and B (um) |
| --- | --- | --- | --- | --- | --- |
| 22/12, 17/12 | -0.49 % | +3.37 % | 64 | 45 | 9.23, 9.24 |
| 26/14, 20/14 | +4.96 % | +6.93 % | 37 | 30 | 9.13, 9.12 |
| 18/10, 14/10 | -8.11 % | -1.60 % | 111 | 59 | 9.32, 9.35 |
| 15/8, 11/8 | +9.04 % | -9.07 % | 250 | no grid pair keeps the core within 2 % | |
| 29/16, 22/16 | -5.25 % | -9.07 % | 61 | 70 | 8.83, 8.84 |

With 26/14 and 20/14, ngspice puts the core at 19.79 nA (-1.07 %) with box TCs of 30, 49, 21, 38 and 24 ppm/C at tt, ss, ff, sf and fs. These are figures of the two rendered cells weighted in arithmetic. The core itself is not drawn yet.

The trim then chose 22/14 and 17/14 with an output ratio of 6, which gives a core of 16.51 nA, 99.04 nA out at tt and box TCs of 46.7, 46.7, 25.7, 47.8 and 37.9 ppm/C at tt, ss, ff, sf and fs, a worst corner of 47.8 ppm/C against 49 ppm/C for the weights of the whole-unit step. The bench bmult_pair of `signoff run` sweeps the extracted cells with these weights in 1 C steps and gives 46.8, 46.5 (ss_cold), 25.2 (ff_hot), 47.9 and 37.9 ppm/C, against the specification's 400 ppm/C and the stretch limit of 100 ppm/C. Two rows of the design's own hold the trim's result in `signoff run`: the pair's output at 27 C within 5 % of the trim's core current at tt (bmult_pair_current), and its box TC at most 150 ppm/C at every corner (bmult_pair_tc_target). They are tighter than the specification and never take the place of its rows. The fault trim_beta_short sets the trim's beta to 16/14 in a copy of the design file, and bmult_pair_current must fail on it.

The predictions are listed below. They are the model's figures at the chosen sizes, and the line, noise and area figures come from the gds tables, the flicker fit and the layout writer.

| Name | Value | Meaning |
| --- | --- | --- |
| i_a_na, i_b_na | 33.31, 34.12 | I_A and I_B at tt, 27 C, 3.3 V |
| weight_a, weight_b | 1.857, 1.429 | 26/14 and 20/14, before the trim |
| gain_g | 4.714 | alpha I_A / I_REF |
| i_core_na | 13.12 | alpha I_A - beta I_B |
| output_ratio | 6 | the trimmed ratio that [core] builds |
| tc_a_ppm, tc_b_ppm | 4 905, 4 955 | box TC, -20 C to 80 C |
| tc_ppm_tt .. tc_ppm_fs | 4 707 to 4 743 | box TC of the weighted output |
| gm_m1_us, gm_m2_us | 0.7335, 0.8778 | of bmult_a |
| line_pct_v | 0.0696 | with the loop factor 2 / ln(K2/K1) and G |
| inoise_na | 0.523 | mirror noise, 10 Hz to 100 kHz, with the trimmed units |
| isupply_ua | 0.977 | |
| area_um2 | 100 100 | both cells as drawn and the trimmed core's arrays without routing |

The TC predictions are the model's and miss by two orders of magnitude, for the reason of section 2.

## 4 Proof

`make proof` reads the [prediction] and [trim] tables and the rendered netlists of build/cells, sweeps both cells from -20 C to 80 C at every corner, takes the operating point and a supply sweep of each at tt, and prints one row for each figure. The model's currents and gm must agree within 15 %, the TCs of the subcircuits within 25 %, the weighted TC within 150 ppm/C and the line figure within 30 %. These weighted figures use the predicted weights. The trim's own core current and box TCs are compared on the same sweeps with the trim's units, within 2 % and 10 ppm/C, because both come from ngspice on the same netlists and temperature grid. A miss that is understood is listed in tests/proof_misses.txt with its error and reason, and it must keep that error within the same tolerance, so that a new fault on top of a known model error is still caught. An unlisted or moved miss, a listed row that no longer misses, a failed or garbled simulation, a cell out of its working state at any point of the sweeps, a weighted output at or below zero, a missing figure or a missing prediction fails the proof. .ci/run runs it.

The table below is the output of `make JOBS=4 proof` on this release.

| Figure | Corner | Predicted | Simulated | Error | Tolerance | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| i_a_na | tt | 33.31 | 43.42 | -23.3 % | 15 % | listed miss |
| i_b_na | tt | 34.12 | 42.59 | -19.9 % | 15 % | listed miss |
| i_core_na | tt | 13.12 | 19.76 | -33.6 % | 15 % | listed miss |
| gm_m1_us | tt | 0.7335 | 0.9248 | -20.7 % | 15 % | listed miss |
| gm_m2_us | tt | 0.8778 | 1.166 | -24.7 % | 15 % | listed miss |
| tc_a_ppm | tt | 4905 | 1734 | +182.9 % | 25 % | listed miss |
| tc_b_ppm | tt | 4955 | 2296 | +115.8 % | 25 % | listed miss |
| tc_ppm_tt | tt | 4719 | 28.5 | +4691 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_ss | ss | 4715 | 47.66 | +4667 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_ff | ff | 4733 | 19.52 | +4713 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_sf | sf | 4707 | 37.11 | +4670 ppm/C | 150 ppm/C | listed miss |
| tc_ppm_fs | fs | 4743 | 23.3 | +4720 ppm/C | 150 ppm/C | listed miss |
| line_pct_v | tt | 0.06961 | 0.01489 | +367.3 % | 30 % | listed miss |
| trim_i_core_na | tt | 16.51 | 16.51 | +0.0 % | 2 % | pass |
| trim_tc_ppm_tt .. trim_tc_ppm_fs | each | 46.72, 46.69, 25.65, 47.82, 37.91 | the same to 0.05 ppm/C | | 10 ppm/C | pass |

Every row of the model misses, and each reason is given in the listing. The currents and gm are 20 % to 34 % low, and the TCs are those of section 2. The line prediction adds G times the line figure of A and G - 1 times that of B, while in the cells both currents rise together with the supply and the subtraction cancels most of it. The proof therefore shows that the model sets the search space but not the figures, and the weights are finished in simulation. The trim's rows show that the written [trim] table belongs to the cells as rendered. With one beta unit less (16/14 for 17/14), tests/test_proof_sim.py finds every trim row moved, the core current by about 18 %.

The fault template_ratios_swapped of signoff/nanobias.toml patches a copy of the renderer so that each cell takes the other cell's K2/K1 (M2 of 32 units in bmult_a and 10 in bmult_b), re-renders and runs `make proof`. In `signoff run` the proof fails with bmult_a out of its working state (V_DS5 from 0.06 to 1.81 times U_T ln(K2/K1) of the design), and the clean copy passes. The fault is judged by that message, so a later check of the proof cannot catch it in place of the window.

A copy of model/ekv_fit.toml with the mobility exponent of the nMOS at tt lowered at L = 5 um and 10 um (tests/cases/model_tc_a_slope.patch) moves the predicted TC_A from 4 905 to 5 141 ppm/C (+4.8 %) and the weighted TC at tt from 4 719 to 4 944 ppm/C. tests/test_proof_sim.py shows that the proof flags tc_ppm_tt as moved past its listed error, and that the trim, run on sweeps seeded by the damaged model, still picks 22/14, 17/14 and 6 with 46.7 ppm/C at tt.

## 5 Speed

`make bench-size` times the model search over all 1 920 candidates at tt against one ngspice deck a candidate for 12 candidates spread over those that hold the working state. It is a benchmark and not a test. One run on 8 cores, made for this release while other jobs shared the machine, gave 0.420 ms a candidate for the model and 0.15 s to 0.37 s a candidate for ngspice, a ratio of 367 to 874. The same run shows how far apart the two are in current, for example 29.06 nA against 56.07 nA for K2/K1 = 3, M1 2 x 10 um, M5 3 x 9 um, M6 10 x 10 um.

A whole sizing took 1 min 49 s on 8 cores in `time make size-check` for this release, most of it the 3 010 screening runs.

================================
truebias design review findings
================================

1 Findings
==========

The plan and every later change to it were read for failing cases. The first
review gave R1 to R11, the second review of the plan gave S1 and S2, and the
review of the landed work at commit 0b65d8b gave T1 to T6. U1 to U5 were
found while the sizer, its trim and its proof were built, and M1 to M11 by
mutations of the sizer, the trim and the proof of commit 03b1c3f on a copy.
The review of the budgets and the start-up gave V1 to V5, the review of
the mismatch section W1 to W5, and the review of the plan's changes after
the first release X1 to X5. A review of the measurements of commit f975922,
with benches run on the schematic of iref_top and mutations of the new code
on a copy, gave Z1 to Z6, and a restart of iref_top after a short
supply interruption gave Y1, and a reading of the datasheets against
mismatch runs Y2. Each case is kept
until the test or run that covers it has been made. "Not built yet" means that
the part the test needs does not exist, and that part stands in
signoff/pending. Severity is high for a case that lets a block miss a row of
the specification unseen, or stops CI, and medium or low otherwise.

The table gives each case with its severity, the fix, and the test or run
with its result on this release. `make test` and `signoff run` are the runs of
.ci/run on a clean clone, and the figures of a `pytest -s` line are those that
the named test prints.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 42

   * - No.
     - Case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A fault aimed at an unmet row fails CI
     - high
     - The locked pending list holds nanobias:faults:NAME for the four faults
       aimed at specification rows. Such a row is copied only with its
       [[fault]] and dropped once the target row is met.
     - `signoff run` ends in OPEN or PASS, and each fault row that stands has
       its [[fault]] and an unmet target row. Not built yet: no [[fault]]
       exists, so no fault row is copied. The run ends in SIGNOFF OPEN.
   * - R2
     - Model error amplified by the subtraction gain
     - high
     - Every matched or ratioed device is built from units of one width for
       its type, characterised at that width. A simulation trim of the
       rendered cells sets the weights.
     - tests/test_proof_sim.py: a copy of the model with the nMOS law's m
       at tt set to 0.76 moves the predicted TC_A from 2 323 to
       4 228 ppm/C, and the proof fails on tc_a_ppm. A copy with 2 - m
       raised by 5 % moves TC_A by +8.1 % and the weighted TC at tt by
       95 ppm/C, inside both tolerances, and the proof does not flag it;
       that case is an expected failure, a listed miss. The trim on sweeps
       seeded by that model keeps 22/14, 17/14 and 6 with 45.7 ppm/C at tt
       (`pytest -s`). Passes. The bench bmult_pair gives
       at most 47.9 ppm/C at the five corners on the extracted cells. The dc
       and temp benches of iref_top are not built yet.
   * - R3
     - Whole-unit rounding amplified by the subtraction gain
     - medium
     - At least 8 units on each side of alpha and beta, and a re-solve of both
       loops with the width of M5 free. The residual times G is printed.
     - tests/test_sizer.py, a stand-in pair whose beta falls at 8.5 / 8:
       rounding gives 112 ppm/C and 21.20 nA, and the re-solve 2.0 ppm/C and
       19.90 nA (`pytest -s`). Passes. The committed sizing prints the
       residual times G of each whole-unit choice, and its choice gives
       30 ppm/C at tt and a core of 19.79 nA in ngspice (docs/sizer.md,
       section 3).
   * - R4
     - Line sensitivity of uncascoded nMOS outputs
     - high
     - The sinks, the alpha device and the core outputs are cascoded. The
       device tables reach VDS = 3.6 V, and the sizer predicts each output's
       line figure from the gds tables.
     - iref_core: `signoff run` holds core_line_n and core_line_p within
       1.0 %/V at all five corners after extraction, with 0.106 %/V at
       most (IREFP, ss_cold). `signoff run`: the line row of iref_top holds
       2 %/V at every corner with 0.350 %/V at most (a source, ss_cold),
       and the dc bench gives the eight outputs within 0.09 % of each other
       at tt. Pass. `make proof` holds the sizer's line figure of each kind
       against the schematic line bench at tt and ff_hot within 30 %
       (docs/sizer.md, section 4). The tables reach 3.6 V
       (docs/characterisation.md, section 3).
   * - R5
     - Start-up settling of the gate filters
     - high
     - Two core outputs, so that every output sees one filter. The settling
       estimate uses tau ln((gm/ID) dV / 0.01) with slewing, and tau is held
       to about 37 us at ss_cold.
     - `signoff run`: the startup row of iref_top holds 500 us at every
       corner after extraction, 463.2 us at most (a sink, ss_cold). The
       first cut missed it with 533.7 us, and the pMOS output diode of the
       core now carries twice the core current (docs/sizer.md, section 7).
       `make proof` holds the sizer's estimate of 296 us against the
       schematic startup bench at ss_cold, 307.5 us, within 20 %. Pass.
   * - R6
     - Noise with uncorrelated subcircuits and the smallest filter
     - high
     - The sizer adds the subcircuits' noise as uncorrelated and computes a
       window from tau_min (noise, ff_hot) to tau_max (start-up).
     - `make size` takes tau_min from the rendered core's .noise at ff and
       80 C (15.7 us for 1 nA), tau_max from its settling at ss and -20 C
       (51.6 us), and stops on an empty window; tests/test_tree.py holds
       both ends just inside and just past. `signoff run`: the noise row of
       iref_top holds 1 nA rms at every corner, 0.835 nA at most (fs).
       `make proof`: the sizer's mirror noise against core_noise at tt is a
       listed miss at -48.8 %, because it holds the mirrors' noise only.
       Pass, with that miss listed.
   * - R7
     - Start-up bench referred to a value that the fault moves
     - high
     - The final value is taken at the end of the transient, and a measure
       fails below half of 100 nA.
     - core_startup takes its final value as the mean of the last 50 us of
       a transient from 0 V (uic, so no nodeset reaches it) and fails
       under 50 nA. `signoff run`: startup_open is caught by spec:startup
       of iref_top. tests/test_core_benches.py: a final value of 49.9
       and 50.1 nA, and one 0.99 % and 1.01 % off the operating point.
       Pass. spec:startup on iref_top is not built yet.
   * - R8
     - Mismatch row printed eight times a sample
     - medium
     - branch_dev_pct is the signed deviation of largest magnitude among the
       eight outputs, one value a sample.
     - The dc bench prints branch_dev_pct once a sample, and
       tests/test_top_benches.py holds the largest deviation at the first
       and the last output, each sign, in both orders. Pass. In `signoff
       run` the mismatch row is not measured: dc voids the 6 of 30 samples
       whose output falls under 50 nA. mc500 is not built yet.
   * - R9
     - gm cross-check on a 10 mV grid
     - medium
     - The difference is taken on the 1 mV sweep above 1e-13 A, and the 2 %
       bound stays.
     - tests/test_second_source.py in `make test`: passes. The worst nMOS
       error at any corner is 0.28 % (ff), and the 10 mV case fails with
       2.08 %. Two pMOS rows at a zero crossing of gm miss by 2.2 % and 2.6 %
       and are listed in tests/second_source_misses.txt.
   * - R10
     - CI time on two cores
     - medium
     - The eight-core sign-off run is held to 12 minutes, and every issue
       records both times.
     - `bash .ci/run` and `taskset -c 0,1 bash .ci/run` within 60 minutes.
       Passes: 55 s on 8 cores for a clean clone of 0b65d8b. The times of
       each later commit are in its issue's closing note.
   * - R11
     - Area of dummy borders and rings
     - medium
     - The sizer's area counts units, dummies and rings, and arrays of one
       type share a border and ring where matching allows.
     - The sizer's area is iref_top as the layout writer draws it,
       201 000 um2, and `make proof` holds it against the GDS's bounding
       box within 15 %: +0.0 %. `signoff run` gives 200 922 um2. Pass. The
       stretch limit of 20 000 um2 is missed by 10 times and stands in
       signoff/pending.
   * - S1
     - M2 of each beta-multiplier is not cascoded, so its drain follows the
       supply, and the loop multiplies the drain sensitivity by
       2 / ln(K2/K1)
     - high
     - Both cells cascode M2 with M2C, whose gate comes from the diode stack
       of M1C and M1.
     - `signoff sim signoff/nanobias.toml bmult_line --corner tt --schematic`
       gave 12.8 %/V (A) and 29.9 %/V (B) on copies of the rendered netlists
       of the first cut (commit 0b65d8b) with Xm2c deleted and M2's drain on
       pcas. The rows bmult_line_a and bmult_line_b (at most 0.125 %/V at
       every corner, extracted) pass in `signoff run` with 0.026 %/V at
       worst on the sized cells.
   * - S2
     - The mismatch figure can hide one output's sigma, because an output
       with a fixed offset is the largest in nearly every sample
     - medium
     - The dc bench and mc500 also fail when the sigma of any of the eight
       deviations printed under their own names is above 1 %.
     - The dc bench prints dev_isrc1_pct to dev_isnk4_pct under their own
       names. mc500 is not built yet, and the pending row build:step:mc500
       holds the rule. A NumPy draw of 100 000 samples, run once and not kept
       (ISRC1 5 % high, sigma 0.5 % on sources and 1.5 % on sinks), gave the
       row 0.45 % as the median of 30-sample groups while each sink had
       1.3 %.
   * - T1
     - The findings stood in two files, and R1 read "held" with no [[fault]]
     - low
     - This table replaces both, and R1 is not built yet until a fault runs.
     - None. The table is documentation.
   * - T2
     - fit-check passes a model file with vt0 = nan, n = inf, or a repeated
       row, with a drift of 0.000 %
     - high
     - The model reader refuses a number that is not finite and a repeated
       row, naming the file and row, and a drift that is not finite is a miss.
     - tests/test_ekv.py, one case file for each: passes.
   * - T3
     - bmult_line accepts the high state of the loop (about 500 nA, g5 at
       3.25 V) with a line figure of 0.0
     - high
     - bmult_line applies the working-state window of bmult_temp (V_DS5 and
       the headroom of g5) over the whole supply sweep.
     - tests/test_benches.py: the high-state stand-in is refused by both
       benches, and each window limit has a case on each side. Passes.
   * - T4
     - The flicker fit reads another device's noise log without noticing
     - medium
     - The parser compares the log's device kind, model and width with the
       unit being fitted.
     - tests/test_noise.py: the pMOS log read as the nMOS one fails. Passes.
   * - T5
     - Limits with no case just past them (bias tolerance of the noise
       points, W and L bounds, fit residual, the factor-of-2 window of the
       hand figures, the K spread), a ring test that never read the Tcl, and
       bench tests that passed on any error
     - medium
     - A case on each side of each limit, unequal K in both orders, a ring
       test that reads the written script, and bench runs that check the
       exit status and the message of the failure.
     - tests/test_noise.py, test_render.py, test_crosscheck.py,
       test_layout.py and test_benches.py: pass.
   * - T6
     - Words that claimed more than was done: second-source tolerances set
       after the data, dummy counts taken from the layout, figures without
       their run, edited logs without their origin
     - low
     - docs/characterisation.md says how the n and m tolerances were set.
       The netlist counts its dummies apart from the layout. Each figure
       names its run, and each edited log says what was changed.
     - tests/test_render.py compares the two dummy counts, and
       tests/test_second_source.py makes the avalanche figure. Passes.
   * - U1
     - The Appendix C model cannot rank the pairs by TC. It gave every kept
       subcircuit nearly the same TC, because M5 and M6 took the
       weak-inversion temperature law, and its best pair is among the
       steepest in ngspice
     - high
     - M5 and M6 take a strong-inversion law fitted over the three
       temperatures, with the slope factor on the pinch-off voltage, and
       the moderate-inversion join is the charge-sheet one. ngspice still
       screens every subcircuit that the model keeps (V4), and the model's
       predictions are written so that the proof shows their error.
     - `make proof` passes with 7 misses listed where 13 were: the
       currents, gm, TC_B and line now pass, and TC_A (+33.2 %),
       TC_B - TC_A (-147.4 %) and the weighted TCs stay listed
       (docs/sizer.md, sections 2 and 4). tests/test_sizer_sim.py puts the
       predicted I_A and I_B within 15 % of bmult_temp. The second sources
       of the law pass (docs/characterisation.md, section 4).
   * - U2
     - ngspice's default reltol of 1e-3 leaves errors of a few 0.1 % in the
       loop current, which read as line figures of 0.21 %/V and 0.53 %/V
       and as tens of ppm/C in a weighted TC
     - high
     - The benches and the sizer's screening decks run with
       reltol = 1e-5.
     - A copy of the tt bmult_line deck of the cells with M5 of 9.22 and
       9.19 um, run once and not kept, gave 0.209 and 0.534 %/V with the
       default and 0.0174 and 0.0263 %/V with reltol = 1e-5. `signoff run`
       gives 0.015 %/V at tt on the sized cells.
   * - U3
     - Arrays of the sized cells broke the latch-up rules LU.a and LU.b,
       because the guard ring is an array's only tap and a square array of
       48 pMOS units reaches 40 um from it
     - high
     - The sizer chooses each array's rows so that every unit lies within
       19 um of its ring, using the layout writer's geometry.
     - tests/test_sizer.py checks every array of the committed design and a
       limit that no row count can meet. `signoff run` DRC passes.
   * - U4
     - A bench sweep that starts cold at -20 C or at 3.0 V can settle near
       110 nA with V_DS5 of about 2 mV, which the window refuses, so the
       row is not measured
     - medium
     - Both benches start at 27 C and 3.3 V from their nodesets and sweep
       outwards in small steps.
     - `signoff run` measures every bmult row at every corner. The stand-in
       tests of tests/test_benches.py pass on the new sweeps.
   * - U5
     - The trim judged each weighting's output current by the core current
       of another weighting, because of a broadcast of two arrays of
       candidates; the committed sizing then found no weighting at 100 nA
     - high
     - Each candidate's output is its own ratio times its own core current.
     - tests/test_trim.py: 11/6 and 10/5 of 10 mirror units, in both
       orders, give 105 nA and 100 nA out, and the second is chosen. The
       test fails on the old expression and passes on the new one.
   * - M1
     - The working-state window of the screen and of the loop solver was
       tested only on figures equal at every corner and temperature, so a
       check at tt and 27 C alone, or a loop limit moved up by 1, passed
     - high
     - The loop refuses a figure on a limit, as the benches do.
     - tests/test_sizer.py, test_screen_limits_at_one_corner_and_temperature
       (one point out at ss, -20 C or at fs, 80 C), and tests/test_loop.py,
       the window's upper and lower limits and the gate of M6 at one
       temperature only, on each side. Pass, and fail on each mutation.
   * - M2
     - The proof's refusal of a cell out of its working state could be
       removed, because template_ratios_swapped was caught by a later check
       of the proof
     - high
     - The fault's message is that of the window check, "leaves the working
       state in the proof's sweeps".
     - tests/test_proof.py, stand-in sweeps with one point out of the window
       at one corner for each limit and cell, and a case just inside. Pass,
       and seven cases fail with the check removed. In `signoff run` the
       fault is caught with that message.
   * - M3
     - A listed proof miss could move by 1.45 times its tolerance, or change
       sign, unseen
     - high
     - None needed in the product.
     - tests/test_proof.py, a % row and a ppm/C row moved by the tolerance
       less and more 0.1 point either way, and a sign flip of each. Pass,
       and fail on each mutation.
   * - M4
     - The proof's figures were held only by the listed errors, so a wrong
       temperature, a scaled current or gm of the wrong device passed
     - high
     - None needed in the product.
     - tests/test_proof.py, stand-in sweeps whose currents, gm, TCs at each
       corner and line figure are worked by hand, and an output below zero
       at ss and 80 C with each set of weights. Pass, and fail on each
       mutation.
   * - M5
     - The pair ranking and the trim could pick their worst over fewer
       corners, or drop the test that A is flatter and rising, unseen
     - high
     - None needed in the product.
     - tests/test_sizer.py and tests/test_trim.py, the worst value placed at
       sf and at fs with two candidates in both orders. Pass, and fail on
       each mutation.
   * - M6
     - Each limit of bmult_pair's working-state window could be moved or
       dropped, for either cell or for either half of the sweep, unseen
     - high
     - None needed in the bench.
     - tests/test_benches.py, each limit just inside and just past, for each
       cell, over both halves and over the cold or hot half alone. Pass,
       and fail on each of the five mutations.
   * - M7
     - A failed ngspice run of the screen or the proof passed, and a nan in
       a screening table dropped the candidate as out of its window
     - high
     - Tables with nan or inf are refused, and every failure of a run names
       its deck. A gm of nan in the proof's log is refused.
     - tests/test_runs.py with ngspice stubbed: a non-zero exit, a missing
       table, nan or inf rows and a missing gm raise, naming the deck. Pass.
       The 3 010 screening tables of `make size-check` hold no nan.
   * - M8
     - trim.choose could judge positivity at tt and 27 C only, and drop its
       tie-break on size
     - medium
     - A trim that finds no positive core says so.
     - tests/test_trim.py, a core on target at tt but below zero at ss and
       80 C, and two choices of equal TC and different size in both orders.
       Pass, and fail on each mutation.
   * - M9
     - whole_units could return its choices unsorted or ranked by A alone,
       and rank_pairs could drop weights_buildable
     - medium
     - None needed in the product.
     - tests/test_sizer.py, choices whose rounding order is the reverse of
       the mirror order, and each condition of weights_buildable on each
       side. Pass, and fail on each mutation.
   * - M10
     - Words and figures that did not match their source: R11's area, U1's
       proof, speed figures without their run, a predicted output ratio of
       5 where 6 is built, and the dissertation cited by author and year
     - low
     - The figures name their run, the prediction gives the trimmed ratio,
       and the dissertation is cited by title.
     - `make size-check` equals the committed design file. None else, as the
       case is documentation.
   * - M11
     - The trim's result had no row, so [trim] beta of 16/14 for 17/14
       moved the pair from 46.8 to 333.6 ppm/C and its current by 18 %
       unseen
     - high
     - bmult_pair prints its deviation from the trim's core current, held
       within 5 % at tt (bmult_pair_current), and its box TC is held to
       150 ppm/C at every corner (bmult_pair_tc_target). The proof compares
       the trim's core current and box TCs within 2 % and 10 ppm/C.
     - `signoff sim signoff/nanobias.toml bmult_pair --schematic` on a copy
       of commit bfcfafc patched with tests/faults/trim_beta_short.patch
       gave 333.6 ppm/C and +18.4 % at tt, and 329 to 364 ppm/C at the
       other corners, so both rows fail. In `signoff run` of this release
       the fault trim_beta_short is caught by bmult_pair_current at +18.3 %
       on the extracted cells, which give -0.015 % clean.
       tests/test_proof_sim.py flags every trim row of the proof with one
       beta unit less. Pass. The other survivor of the draw, a third MP2C
       unit in bmult_a, is described in docs/bmult.md.
   * - V1
     - A long nMOS in the start-up inverter keeps the pull-down on, so loop
       A settles near 49 nA
     - high
     - The inverter's nMOS has at least the W/L of M1, and only the pull-up
       is weak.
     - tests/test_core.py: each loop's inverter nMOS has the W/L of its M1
       or more and one unit less would not. `signoff run`: core_startup
       at most 0.143 nA for both loops at ff_hot and every output within
       90 to 110 nA at tt. Pass.
   * - V2
     - A long pMOS pull-up needs hundreds of units and a delay of
       milliseconds
     - high
     - The pull-up is a stack of diode-connected pMOS devices sized at ff,
       -20 C and 3.6 V, and its delay counts in the start-up budget.
     - `make size` sizes the pull-up in ngspice at ff and 3.6 V from -20 C
       to 80 C: five units pass 71.4 pA where four pass 3.36 nA.
       `signoff run`: core_tsettle_n and core_tsettle_p at most 397.8 us
       (IREFP, ss_cold) and the startup row of iref_top at most 463.2 us
       after extraction. `make crossings` runs core_startup with ramps of
       1 us, 10 us and 1 ms at the crossings outside CI
       (docs/iref_core.md, section 5). Pass.
   * - V3
     - One dead loop passes the start-up bench and the fault, with each
       output near 410 nA
     - high
     - The start-up bench fails unless both loops end in their working
       window and each output is within 1 % of an operating point checked
       in the same deck, and a second fault opens loop B.
     - `signoff run`: startup_open and startup_open_b are each caught by
       spec:startup of iref_top. The schematic copy without loop B's pull-down
       settles at 407 nA at tt and is refused. Pass.
   * - V4
     - A proof tolerance of 150 ppm/C cannot rank pairs at 80 ppm/C
     - high
     - ngspice screens every subcircuit that the model keeps. The sizer
       prints the Spearman rank correlation of the model's and ngspice's
       worst-corner weighted TC over every screened pair. A short screen of
       the model's best pairs stands only where that correlation is at
       least 0.8 and no pair of a fixed-seed control sample of a tenth of
       the others beats the chosen one, and the full screen follows
       otherwise.
     - `make size` printed a rank correlation of 0.3745 over the 354 pairs
       of the short screen and 0.4068 over all 16 763 pairs, and a control
       pair at 32 ppm/C beat the model's at 80 ppm/C, so the full screen
       ran. tests/test_ranking.py: correlations of 0.8 - 1e-6, 0.8 and
       0.8 + 1e-6, and stand-in screens where a control pair wins or the
       ranks disagree, fall back to the full screen. Pass.
   * - V5
     - The area changes cannot reach the stretch limit of 20 000 um2
     - medium
     - Tap rows inside the arrays and a packed floorplan of two rows with
       one channel. The stretch row stays printed with its best figure, and
       the area objective works only among pairs that meet every binding
       row.
     - `make layout`: 24 825 um2 and 23 586 um2, 1.52 and 1.59 times the
       rings' area, where it was 37 325 um2 each (2.62 and 2.88 times);
       tests/test_sizer.py holds both cells at 1.6 times at most. The two
       cells alone still pass 20 000 um2, and the stretch row is not
       measured until iref_top exists. The area objective comes with the
       mismatch change.
   * - W1
     - A root sum of squares cannot predict the weighted output's TC
     - high
     - The sizer samples dies of a linear model of every offset and takes
       each die's box TC.
     - tests/test_mismatch.py: a stand-in where the sum of squares puts the
       90th percentile at 1 281 ppm/C and the sampled dies at 3 141 ppm/C,
       the linear model against a direct solve within 0.3 %, and the 10 %
       limit just inside and just past. Pass. `make size` prints the sampled
       figures, and `make proof` compares them with signoff's 30 samples of
       bmult_pair: the yield of 26.7 % against 2 of 30 is a listed miss at
       +20.0 points, past the binomial spread of 16.1 points, because the
       model's TC spreads are low (W3). The objective refuses to rank pairs
       past 10 %.
   * - W2
     - Nominal TC plus three sigmas ranks against the yield goal
     - medium
     - The sizer ranks by the 90th-percentile box TC of its sampled model.
     - tests/test_mismatch.py: the two stand-in pairs in both orders pick
       the second. Pass. `make size` prints the front; no pair reaches
       10 %, so the best nominal pair is kept (docs/sizer.md, section 6).
   * - W3
     - Sensitivities without the mirrors fall 45 % short
     - medium
     - Every device of both cells and of the alpha, beta and output mirrors
       carries offsets.
     - truebias/mismatch.py carries M1, M2, M5, M6, MP1 to MP3, the alpha
       and beta copies, the subtraction's 1:1 mirror and the IREFN mirror.
       tests/test_mismatch.py checks M1's slope against 2 / V_DS5 within
       15 %, MP2's against MP1 and MP3, and a core mirror's spread on the
       output and on the beta branch by hand. `make proof` holds the four
       spreads against signoff's 30 samples of bmult_temp within 25 %:
       sigma(I_A) 11.5 % against 12.9 % and sigma(I_B) 13.4 % against
       13.9 % pass, sigma(TC_A) 441 against 732 ppm/C and sigma(TC_B) 532
       against 788 ppm/C are listed misses at -39.7 % and -32.5 %.
   * - W4
     - A 40 000 um2 budget cannot reach 90 % yield
     - medium
     - The budget is 60 000 um2 for the two beta-multipliers, and the
       sizer prints the front of yield against area and G.
     - tests/test_mismatch.py: the budget just inside and just past. Pass.
       Three attempts are recorded in docs/sizer.md, section 6: M1 and M2
       scaled in count (every pair loses the 150 ppm/C margin), in count
       and length at constant W/L, and the mirror at 14 to 32 units. The
       best yield within the budget is 26.5 % against the goal of 90 %,
       the least spread 46.5 % against 10 %; a pair scaled in count and
       length reaches 60.8 % at 80 635 um2, past the budget.
   * - W5
     - Neither check could measure the goal, since mc500 ran only the dc
       bench and bmult_pair voided the samples whose output went negative
     - high
     - bmult_pair prints a 0/1 yield figure per sample, and mc500 runs the
       temp bench too.
     - tests/test_benches.py: outputs below zero at the cold and at the hot
       end print 0 and are kept, and TCs of 396 and 404 ppm/C print 1 and
       0. Pass. The stretch row bmult_pair_yield reads 4 of 30 in
       `signoff run`, all 30 samples counted. mc500 on the temp bench is
       not built yet (build:step:mc500).
   * - X1
     - The branch mismatch row is set by the tree's sinks, and no step
       sizes them
     - high
     - The sizer sizes the copies for the row from the kit's matching
       coefficients. Not landed yet.
     - `signoff sim signoff/nanobias.toml dc --corner tt --samples 30`:
       the row reads 2.258 % over all 30 samples against 1 %, the sinks
       1.39 % to 1.65 % each and the sources 0.53 % to 0.68 %. Missed, in
       signoff/pending (stretch:mismatch). One attempt, not landed: the
       sizer chose sources of 2 by 4 units and sinks of 3 by 6 units for a
       predicted row of 0.68 % (the coefficients predict 1.83 % for this
       release), and counted the copies' gates in each filter. `signoff
       run` passed every row, start-up at ss_cold in 423.3 us, with the
       area at 288 153 um2. The row read 9.14 %, because two samples ended
       the dc bench unsettled after gmin stepping failed, with the other
       28 at a sigma of 0.82 %, and the proof's start-up on the schematic
       at ss_cold aborted with a time step too small.
   * - X2
     - The area estimate does not follow from its numbers
     - medium
     - The layout step prints the partition's floor. Not built yet.
     - None yet. The area row stands in signoff/pending at 200 922 um2.
   * - X3
     - The core's own turnaround breaks the headroom rule whatever the
       tree's load
     - high
     - The tree's main diodes on the core's outputs, bias stacks of their
       own, and outn1c biased wide-swing (docs/iref_core.md, section 9).
       Chosen and read by one reviewer, not built yet. The review found one high case
       (the sources wait for the IREFP path) that the build must take.
     - ngspice operating points of a hand-edited schematic of iref_top
       with the bias: the least margin is 0.092 V, on outn1's top unit at
       ss, -20 C and 3.0 V, where this release has outnc at 3.6 mV of
       V_DS. The dc bench's row is not built yet.
   * - X4
     - The share of reversed dies used the wrong mean
     - medium
     - The share is counted from the samples, in mc500's report. Not built
       yet.
     - None yet (build:step:mc500 in signoff/pending).
   * - X5
     - The crossings ran on iref_core only, before the redraw
     - medium
     - `make crossings` runs the start-up benches of iref_core and iref_top
       and the tree bench at every crossing, the cap corners included. It is
       run again after each redraw.
     - `make crossings JOBS=6` on this release: iref_top settles in 444.7
       us at most (ss, -20 C, 3.0 V, cap typ, 1 us ramp) against 500 us,
       and every tree row is met (docs/iref_top.md, section 7). Pass.
   * - Z1
     - The dc bench voided the 6 of 30 samples at tt whose output lay under
       50 nA, so the mismatch row was not measured
     - high
     - A sample is voided only where a loop is out of its window or an
       output is under 1 nA. The 50 nA floor leaves out iout and isupply
       only, and the figure under_floor counts such dies in the stretch row
       mismatch_floor.
     - tests/test_top_benches.py: an output at 49.9 nA keeps its eight
       deviations, prints under_floor 1 and leaves out iout and isupply, at
       50.1 nA it prints all, and at 0.9 nA every figure is void where 1.1
       nA keeps them. Pass. `signoff sim ... dc --samples 30`: the row
       reads 2.258 % over 30 samples and mismatch_floor 0.2 (6 of 30).
   * - Z2
     - The benches' comments stated a state of the solver as a state of
       the circuit
     - low
     - The comments give what was run. The state at ss with both loops in
       their windows and the subtraction collapsed is an unstable solution
       (a transient from it at ss_cold reached 93.3 nA within 1 ms), and the
       50 nA gate stays.
     - Read in benches/temp.sp, line.sp, core_dc.sp, core_temp.sp and
       core_line.sp.
   * - Z3
     - The crossings' cap corners proved nothing, as iref_core holds no
       MIM capacitor
     - medium
     - As X5.
     - As X5. Pass.
   * - Z4
     - ibias_tree had no bench, and signoff named it among the cells that
       no bench measured
     - high
     - benches/tree.sp with rows at every corner: each output against its
       100 nA input within 2 %, each output's room to the rails within 1 %
       of its nominal-load current at most 0.5 V, and each filter's time
       constant within 20 % of the sizer's at the corner.
     - tests/test_tree_bench.py: copies, edges of both kinds in both
       directions, the nearer of two edges, a notch just inside and just
       past the 1 % band, and tau = RC on both lines in both orders, on a
       stand-in. tests/test_treebench.py: the sizer's tau by hand and at its
       noise corner against the design file, and every missing or garbled
       input fails. Pass. `signoff sim ... tree` at the five corners: every
       row met (docs/iref_top.md, section 6).
   * - Z5
     - Nine mutations of mismatch.py, tree.py, core.py and weighting.py
       left the tests green
     - medium
     - One test for each: the fallback's ranking, the yield's TC limit, the
       spread read at 27 C, the stacks' geometry draws, the sign of the
       beta copy's threshold term, the slower output's settling, the live
       core's floor, the subtraction mirror's gain and a dead output's
       infinite TC.
     - tests/test_mismatch.py, test_tree.py, test_core.py and
       test_weighting.py. Each new test failed on a copy with its one
       mutation and passes on the clean code.
   * - Z6
     - A deck run by hand loads the kit that the environment's PDK names
     - low
     - The README gives the way to run a bench by hand on this kit.
     - README.md, section 3.1.
   * - Y1
     - Restart after 20 us at 0 V took 571 us at ss_cold, as g5
       discharges and NBIAS does not
     - high
     - pMOS kick capacitor from VDD to each start-up inverter's output
     - startup.sp restart in ``signoff run``: 258.1 us at ss_cold
   * - Y2
     - The datasheet gave the reference's spread without its set, and the
       start-up row as met with no word on mismatch
     - low
     - docs/iref_top.md section 4 names the set, the dies with every output
       off and the slow low tail
     - ``signoff sim ... startup --corner ss_cold --samples 20``: 470 us at
       53.9 nA

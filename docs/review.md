# truebias review table

## 1 Findings

The design review of the plan lists eleven findings (R1 to R11), each with a test that is run once the part it guards exists. The table gives each finding, its test, and the result of that test on this release. "Not built yet" means that the part the test needs does not exist, and the part stands in signoff/pending.

| No. | Finding | Test | Result |
| --- | --- | --- | --- |
| R1 | A fault aimed at an unmet row fails CI | `signoff run signoff/nanobias.toml` ends in OPEN or PASS, and each nanobias:faults row that stands has its [[fault]] and an unmet target row | Held. The run ends in SIGNOFF OPEN with only locked rows pending. No [[fault]] exists yet, so no nanobias:faults row is copied. |
| R2 | Model error amplified by the subtraction gain | schematic dc bench of iref_top within 3 % of 100 nA, temp bench at most 200 ppm/C at tt, and a planted 5 % model error in TC_A removed by the trim | Not built yet. The unit widths per device type are in design/nanobias.toml (0.5 um nMOS, 1.0 um pMOS), both cells are built from them, and the devices are characterised and fitted at those widths (docs/characterisation.md). |
| R3 | Whole-unit rounding amplified by the subtraction gain | a sizer case with its ideal ratio in the middle of a unit step gives under 100 ppm/C and I_REF within 2 % | Not built yet (sizer). |
| R4 | Line sensitivity of uncascoded nMOS outputs | line bench on the schematic at tt, ss_cold and ff_hot at most 1.5 %/V on every output, outputs within 2 %, sizer line prediction within 30 % | Not built yet (iref_top). The cells' own M2 is cascoded, and the rows bmult_line_a and bmult_line_b hold each subcircuit within 0.125 %/V. The device tables reach VDS = 3.6 V and hold gds at every point. |
| R5 | Start-up settling of the gate filters | startup bench at ss_cold on the extracted iref_top within 500 us, sizer estimate within 20 % | Not built yet (ibias_tree, iref_top). |
| R6 | Noise with uncorrelated subcircuits and the smallest filter | noise bench at ff_hot and ss_cold within 1 nA rms, sizer core noise within 30 % of .noise at tt | Not built yet (iref_core, sizer). |
| R7 | Start-up bench referred to a value that the fault moves | clean design passes with nodesets at the rails, startup_open fails spec:startup with and without them | Not built yet (iref_core). |
| R8 | Mismatch row printed eight times a sample | `signoff run -v` measures the mismatch row from 30 values, and mc500 agrees over the same seeds | Not built yet (dc bench, mc500). |
| R9 | gm cross-check on a 10 mV grid | the check passes on the -20 C nMOS deck with 1 mV steps, and a case on a 10 mV grid fails | Held. Against the 1 mV central difference the worst gm error of every -20 C nMOS table is at most 0.28 %, and the same check on the stored 10 mV rows of the tt table fails with 2.08 % (tests/test_second_source.py in .ci/run). Two pMOS rows at a zero crossing of gm miss by 2.2 % and 2.6 % and are listed in tests/second_source_misses.txt. |
| R10 | CI time on two cores | `bash .ci/run` and `taskset -c 0,1 bash .ci/run` both within 60 minutes | Held. 52 s on 8 cores and 81 s on two, on a clean clone of commit 0fd1766 with an empty HOME. The step times were not taken apart. |
| R11 | Area of dummy borders and rings | sizer area within 15 % of iref_top.area_um2 | Not built yet (sizer, iref_top). The drawn areas are 12 112 um2 (bmult_a) and 10 077 um2 (bmult_b). |

## 2 Cases of the second review

The second review of the plan gave two more cases, which doc/design_review.rst records. Case 1 (M2 not cascoded) is mended in both cells and held by the rows bmult_line_a and bmult_line_b. Case 2 (a mismatch figure that hides one output's sigma) waits for the dc bench and mc500, and its rule stands in the pending row build:step:mc500.

# truebias

truebias sizes, draws and signs off nanoampere current references and their bias distribution on IHP SG13G2, using the 3.3 V devices sg13_hv_nmos, sg13_hv_pmos and cap_cmim. The reference is the one of Chapter 5 of the doctoral dissertation "Research on area-efficient, low power reference circuit" (Osaka University, 2012). Two beta-multipliers, whose resistor is an nMOS (M5) held in deep triode by a diode-connected nMOS (M6), give two currents that both rise with temperature at different rates, and the weighted difference of the two cancels the temperature coefficient.

This release holds the characterisation of the kit's hv devices with the fit of the all-region model of Appendix C of the same work with a strong-inversion temperature law, the sizer with its simulation trim and its proof against ngspice, the two beta-multipliers, bmult_a and bmult_b, the reference core iref_core, the bias tree ibias_tree with its gate filters and the block iref_top, which holds the core and the tree and on which the specification is held. Each goes from the sizer's design file to a layout that passes DRC, LVS and extraction. Every row of the specification that is not met yet, and every part not built yet, stands in signoff/pending with its best figure.

## 1 Cells

The two beta-multipliers have the same topology and differ in their sizes. The table lists their ports in netlist order.

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |
| NBIAS | output | gate of M1 and M2 |
| PBIAS | output | gate of the pMOS mirror |

M1 is a diode, and M2, with K2/K1 times its width, has M5 in its source. A cascoded pMOS mirror forces equal currents into M1, M2 and M6, and M2 is cascoded by an nMOS so that its drain no longer follows the supply. Section 1 of docs/bmult.md gives the schematic in words, the sizes and the measured figures.

iref_core draws both loops again with the subtraction alpha I_A - beta I_B, a cascoded output stage and one start-up circuit a loop. Its ports are VDD, VSS, IREFN, which sinks about 100 nA, and IREFP, which sources about 100 nA. docs/iref_core.md is its datasheet.

iref_top joins iref_core to ibias_tree, which copies IREFN into four pMOS sources (ISRC1 to ISRC4) and IREFP into four cascoded nMOS sinks (ISNK1 to ISNK4), with one series device and cap_cmim filter on each gate line. docs/iref_top.md is the block's datasheet.

## 2 Set-up

Two commands do all the set-up on a fresh machine, from the repository's root.

| Command | What it does |
| --- | --- |
| `make` | the main job: sizes the cells and the gate filters into design/nanobias.toml, renders and lays them out, and runs `signoff run signoff/nanobias.toml` |
| `make test` | builds the Python environment in build/venv, characterises the devices, renders the cells and runs the tests |

`bash .ci/run` does what CI does on a fresh machine: it installs what is missing, builds every netlist and layout, characterises the devices, checks the fit against model/ekv_fit.toml and a fresh sizing against design/nanobias.toml, runs `make test` and `make proof`, and then `signoff run` whole.

The project needs these tools on PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at the corners |
| ngspice | device sweeps, benches and bench tests |
| Magic | layout from the kit's device generators, GDS output |
| KLayout | DRC deck of the kit, run by `signoff`, and `make layoutcheck` through its Python package (klayout, installed into build/venv) |
| Python 3.11 or newer | truebias itself (Jinja2, NumPy, SciPy, pytest) |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which .ci/run prints after the run.

## 3 Flow

Each stage reads files and writes files that the next stage reads. The renderer and the layout writer both read design/nanobias.toml and neither reads the other, so LVS compares two renderings of the same sizes. The netlist counts each array's dummies from the array's planned size, apart from the layout's placement code, and the device connections are written once in the netlist template and once in the layout writer.

| Stage | Reads | Writes | Command |
| --- | --- | --- | --- |
| Characterisation | kit models and mismatch library, design/nanobias.toml (unit widths), templates/char, templates/matching | build/char/DEVICE_CORNER.csv, build/char/DEVICE_noise.txt, build/char/matching.toml | `make characterise` |
| Fit | build/char | model/ekv_fit.toml (committed, generated) | `make fit` |
| Sizer | design/targets.toml, model/ekv_fit.toml, build/char (gds tables), the kit's mismatch library, templates/cells | design/nanobias.toml (committed, generated), build/size | `make size` |
| Rendering | design/nanobias.toml, templates/cells, templates/benches | build/cells/CELL.spice, build/benches/bmult_pair.sp | `make netlists` |
| Layout | design/nanobias.toml | build/mag/CELL.tcl, build/layout/CELL.json, build/gds/CELL.gds | `make layout` |
| Proof | design/nanobias.toml (predictions), build/cells, tests/proof_misses.txt, `signoff sim` of the benches | build/proof | `make proof` |
| Tests | truebias, tests | | `make test` |
| Sign-off | build, benches, signoff | build/signoff/nanobias/report.json | `make signoff` |

`make fit-check` refits the tables into build/model and fails when a figure moves by more than 0.5 % from the committed model file, and `make size-check` sizes again into build/size and fails when the result differs from design/nanobias.toml. CI runs both. `make layoutcheck`, which CI also runs, reads each cell's GDS and placement report with KLayout and fails unless every array lies in a closed tap ring of its type, every N+ area outside NWell lies within 20 um of a substrate tie (LU.b) and the space beside every wide line keeps to the kit's wide-metal rules, and it prints the worst value of each figure with its place. `truebias model DEVICE --corner C --temp T --l L` prints the fitted parameters of one device, `make bench-char` times the batched sweeps against one deck a bias point, and `make bench-size` times the sizer's model search against one ngspice deck a candidate, and then the short and the full ngspice screen side by side. `make crossings`, outside CI, runs the start-up benches of iref_core and iref_top with supply ramps of 1 us, 10 us and 1 ms, iref_top's restart after 100 us and 1 ms at 0 V, and the tree bench of ibias_tree, on the extracted cells at the crossings of the specification's ranges (signoff/crossings.toml). Section 1 of docs/characterisation.md gives the fitted figures, and docs/sizer.md the sizer's steps, choices and predictions. `make clean` removes build/. GDS, Magic views, waveforms and extraction output are never committed.

### 3.1 A bench by hand

`signoff sim signoff/nanobias.toml BENCH --corner CORNER` runs one bench with the kit's models and prints its figures, and `--schematic` or `--samples 30` run it on the schematic or over the mismatch samples. A deck run by ngspice alone reads the models through the kit's .spiceinit, which takes the kit's name from the environment's PDK. The environment of this machine may name another kit there, so the deck is run from a folder that holds a copy of $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2 set on the command line.

```
mkdir -p build/hand && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hand/
cd build/hand && PDK=ihp-sg13g2 ngspice -b deck.sp
```

## 4 Repository

The folders hold the following.

| Folder | Contents |
| --- | --- |
| design | targets.toml, the sizer's inputs, and nanobias.toml, the device sizes, array plans and predictions that the sizer writes |
| templates/cells | Jinja2 templates of the cell netlists |
| templates/char | Jinja2 templates of the device sweep and noise decks |
| model | ekv_fit.toml, the fitted device model |
| truebias | design file reader, characterisation, model fit, loop solver and sizer, renderer, the layout writer (truebias/layout) and the tree bench's post step (treebench.py) |
| benches | ngspice benches that signoff runs on the extracted cells |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, with their inputs in tests/cases |
| docs | cell datasheets, device characterisation and the sizer |
| doc | design_review.rst, the table of every review finding with its fix and test |

# ============================================================================
# Makefile   netlists, layouts, tests and sign-off of the nanobias cells
# ============================================================================

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
DESIGN   := design/nanobias.toml
CELLS    := bmult_a bmult_b iref_core ibias_tree iref_top

NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/benches/bmult_pair.sp
SCRIPTS  := $(CELLS:%=$(BUILD)/mag/%.tcl)
GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES  := $(wildcard truebias/*.py truebias/layout/*.py) pyproject.toml
MODEL    := model/ekv_fit.toml

# nproc follows OMP_NUM_THREADS, so count the cores without it
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)

export OMP_NUM_THREADS := 1

TARGETS  := design/targets.toml

.PHONY: all venv netlists layout layoutcheck characterise fit fit-check bench-char size size-check bench-size \
        proof test signoff crossings clean
.DELETE_ON_ERROR:

# the main job: size, render, lay out and sign off, one stage after another
all:
	$(MAKE) size
	$(MAKE) netlists layout
	$(MAKE) signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Netlists and layout
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(NETLISTS) &: $(DESIGN) $(wildcard templates/cells/*.j2 templates/benches/*.j2) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m truebias.cli netlists --design $(DESIGN) --build $(BUILD)

layout: $(GDS)

$(SCRIPTS) &: $(DESIGN) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m truebias.cli layout --design $(DESIGN) --build $(BUILD)

# Magic leaves no GDS when its script stops early, which fails the rule.
$(BUILD)/gds/%.gds: $(BUILD)/mag/%.tcl
	@rm -f $@
	cd $(BUILD)/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: magic wrote no $@, see $(BUILD)/mag/$*.log" >&2; exit 1; }

# rings, LU.b and wide-line space of every cell, all cells checked before it fails
layoutcheck: $(GDS) | $(VENV)/.done
	@status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m truebias.layoutcheck $(BUILD)/gds/$$cell.gds $(BUILD)/layout/$$cell.json || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Characterisation and model fit
# ----------------------------------------------------------------------------

characterise: $(BUILD)/char/.done

$(BUILD)/char/.done: $(DESIGN) $(wildcard templates/char/*.j2 templates/matching/*.j2) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m truebias.cli characterise --design $(DESIGN) --build $(BUILD) --jobs $(JOBS)
	touch $@

# writes the committed model file
fit: $(BUILD)/char/.done
	$(PYTHON) -m truebias.cli fit --design $(DESIGN) --build $(BUILD) --out $(MODEL) --jobs $(JOBS)

fit-check: $(BUILD)/char/.done
	$(PYTHON) -m truebias.cli fit-check --design $(DESIGN) --build $(BUILD) --committed $(MODEL) --jobs $(JOBS)

# not a test: times the whole grid against one deck a bias point
bench-char: $(VENV)/.done
	$(PYTHON) -m truebias.cli bench-char --design $(DESIGN) --build $(BUILD) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Sizer
# ----------------------------------------------------------------------------

# writes the committed design file; the line prediction reads the tables
size: $(BUILD)/char/.done
	$(PYTHON) -m truebias.cli size --targets $(TARGETS) --model $(MODEL) --build $(BUILD) --design $(DESIGN)

size-check: $(BUILD)/char/.done
	$(PYTHON) -m truebias.cli size-check --targets $(TARGETS) --model $(MODEL) --build $(BUILD) --design $(DESIGN)

# predictions against ngspice on the rendered cells and signoff's Monte Carlo;
# misses are listed with their reason
proof: $(NETLISTS) | $(VENV)/.done
	$(PYTHON) -m truebias.cli proof --design $(DESIGN) --targets $(TARGETS) --model $(MODEL) \
	    --build $(BUILD) --misses tests/proof_misses.txt --signoff signoff/nanobias.toml --jobs $(JOBS)

# not a test: times the model search and the short and full screens
bench-size: $(VENV)/.done
	$(PYTHON) -m truebias.cli bench-size --targets $(TARGETS) --model $(MODEL) --build $(BUILD)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# pytest exits with 5 when it collects nothing, which counts as a failure
test: $(VENV)/.done $(BUILD)/char/.done $(NETLISTS)
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests" >&2; fi; \
	exit $$status

signoff: netlists layout
	signoff run signoff/nanobias.toml

# not in CI: the start-up benches of iref_core and iref_top, with supply
# ramps of 1 us, 10 us and 1 ms, iref_top's restart after 100 us and 1 ms at
# 0 V, and the tree bench, on the extracted cells at the crossings of the
# specification's ranges (signoff/crossings.toml)
CROSSINGS := ss_cold_nominal_cap ff_hot_low_supply ss_cold_cap_bcs ff_hot_cap_wcs

crossings: netlists layout
	@status=0; for corner in $(CROSSINGS); do \
	    for bench in core_startup startup; do \
	        signoff sim signoff/crossings.toml $$bench --corner $$corner --at ramp=1e-6,1e-5,1e-3 \
	            -j $(JOBS) --out $(BUILD)/crossings/$$bench/$$corner || status=1; \
	    done; \
	    signoff sim signoff/crossings.toml startup --corner $$corner --at off=1e-4,1e-3 \
	        -j $(JOBS) --out $(BUILD)/crossings/restart/$$corner || status=1; \
	    signoff sim signoff/crossings.toml tree --corner $$corner \
	        -j $(JOBS) --out $(BUILD)/crossings/tree/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD) spec

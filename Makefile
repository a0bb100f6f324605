# ----------------------------------------------------------------------------
# Makefile    build, sign-off and tests of nyagnss-lna
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES     := $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/table.md)

DRAWN      := lna_core bias_replica detector_pair comparator
GDS        := $(DRAWN:%=build/gds/%.gds)
MERGED     := $(DRAWN:%=build/extracted/merged/%.spice)

.PHONY: all build rtl layout extract rules signoff results check test sizing crossings plots clean

# ---------------------------------------------------------------- main job
all: build signoff results

build: rtl layout extract

include rtl/Makefile.inc

rtl: build/rtl/lna_sequencer_cosim.so

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

results:
	@for table in $(TABLES); do echo "== $$table"; cat $$table; done

# ---------------------------------------------------------------- layout
layout: build/gds/.drawn

build/gds/.drawn: layout/draw_core.py
	$(PYTHON_EXE) layout/draw_core.py
	touch $@

# Magic's netlist has a device per finger; the merge keeps its capacitors
extract: $(MERGED)

build/extracted/merged/%.spice: build/gds/.drawn ip/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py ip/$*.spice build/extracted/$*.spice $@

rules: layout
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

plots: layout
	$(PYTHON_EXE) layout/plot_layout.py $(GDS)

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

check: build test rules signoff

# ---------------------------------------------------------------- design
sizing: rtl
	$(PYTHON) design/size_lna.py

crossings: build
	$(PYTHON) design/crossings.py

clean:
	rm -rf build

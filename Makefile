# ----------------------------------------------------------------------------
# Makefile    build, sign-off and tests of nyagnss-lna
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES  := $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/table.md)

.PHONY: all build rtl signoff results check test sizing clean

# ---------------------------------------------------------------- main job
all: build signoff results

build: rtl

include rtl/Makefile.inc

rtl: build/rtl/lna_sequencer_cosim.so

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

results:
	@for table in $(TABLES); do echo "== $$table"; cat $$table; done

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

check: build test signoff

# ---------------------------------------------------------------- design
sizing: rtl
	$(PYTHON) design/size_lna.py

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile    build, sign-off and tests of nyagnss-lna
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES     := $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/table.md)

DRAWN      := lna_core bias_replica rail_filter tone_injector ref_attenuator detector_pair comparator mode_control
LEAVES     := $(DRAWN:%=ip/%.spice) ip/rf_esd.spice
GDS        := $(DRAWN:%=build/gds/%.gds) build/gds/rf_esd.gds build/gds/lna_macro.gds
MERGED     := $(DRAWN:%=build/extracted/merged/%.spice) build/extracted/rf_esd.spice build/extracted/merged/lna_macro.spice

.PHONY: all build rtl model layout extract rules signoff results check test sizing crossings plots clean flow iip3
.PHONY: compression detector-transfer test-noise datasheet-plots lef sequencer blocker
.PHONY: pad-sweep tone-sweep

# ---------------------------------------------------------------- main job
all: build signoff results

build: rtl model layout extract lef

include rtl/Makefile.inc

rtl: build/rtl/lna_sequencer_cosim.so

# ---------------------------------------------------------------- model
model: build/model/nyagnss_lna.osdi

build/model/nyagnss_lna.osdi: model/nyagnss_lna.va
	mkdir -p build/model
	openvaf $< -o $@

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

results:
	@for table in $(TABLES); do echo "== $$table"; cat $$table; done

# ---------------------------------------------------------------- flow
flow:
	signoff sim signoff/nyagnss_lna.toml flow --corner tt --out build/flow-sim

# routed sequencer for the chip's top level
SEQUENCER_RUN     := build/sequencer/orfs
SEQUENCER_RESULTS := $(SEQUENCER_RUN)/results/ihp-sg13g2/lna_sequencer/base

sequencer:
	$(PYTHON) flow/run_flow.py --work $(SEQUENCER_RUN) --abstract
	cp $(SEQUENCER_RESULTS)/6_final.gds build/sequencer/lna_sequencer.gds
	cp $(SEQUENCER_RESULTS)/6_final.def build/sequencer/lna_sequencer.def
	cp $(SEQUENCER_RESULTS)/lna_sequencer.lef build/sequencer/lna_sequencer.lef
	$(PYTHON) flow/pin_table.py build/sequencer/lna_sequencer.lef

# ---------------------------------------------------------------- model sweeps
# Each sweep runs the compiled model with the parameters that the model
# bench printed at its corner.
build/sweeps/fit-%.done: build/model/nyagnss_lna.osdi build/rtl/lna_sequencer_cosim.so $(MERGED)
	rm -rf build/sweeps/fit-$*
	signoff sim signoff/nyagnss_lna.toml model --corner $* --out build/sweeps/fit-$*
	touch $@

compression: build/sweeps/fit-tt.done
	$(PYTHON) model/sweeps.py compression tt

detector-transfer: build/sweeps/fit-tt.done build/sweeps/fit-ss_hot.done build/sweeps/fit-ff_cold.done
	$(PYTHON) model/sweeps.py detector tt ss_hot ff_cold

# test path noise at the comparator input, for the datasheet
test-noise: rtl extract
	signoff sim signoff/nyagnss_lna.toml test_noise --corner tt --out build/test-noise

# datasheet curves from the last sign-off run and the sweeps
datasheet-plots:
	$(PYTHON) design/datasheet_plots.py

# ---------------------------------------------------------------- two-tone intercept
# intercept and IM3 slope on transistors at five levels per tone, each
# level with one 5 dB above it, then on the model fitted at tt
iip3: rtl extract build/sweeps/fit-tt.done
	signoff sim signoff/nyagnss_lna.toml iip3 --corner tt,ss_hot,ff_cold --at pin_dbm=-45,-40,-35,-30,-25 \
		--out build/iip3
	$(PYTHON) model/sweeps.py iip3 tt

# ---------------------------------------------------------------- integration sweeps
# S11 and noise figure at tt against the chip pad and the board's Lg
# within its tolerance; the flip gain against the tester's tone level
PAD_SWEEP := --corner tt --at cpad=30f,60f,72f,100f
LG_SWEEP  := --corner tt --at lg_tol=0.95,1,1.05

pad-sweep: rtl extract
	signoff sim signoff/nyagnss_lna.toml sp $(PAD_SWEEP) --out build/pad-sweep/sp
	signoff sim signoff/nyagnss_lna.toml noise $(PAD_SWEEP) --out build/pad-sweep/noise
	signoff sim signoff/nyagnss_lna.toml sp $(LG_SWEEP) --out build/pad-sweep/lg-sp
	signoff sim signoff/nyagnss_lna.toml noise $(LG_SWEEP) --out build/pad-sweep/lg-noise

tone-sweep: rtl extract
	signoff sim signoff/nyagnss_lna.toml threshold --corner tt --samples 0 --at tone_dbm=-26,-23,-20,-17,-14 \
		--out build/tone-sweep

# ---------------------------------------------------------------- blocker
# wanted carrier at -50 dBm under a 1.71 GHz blocker from -40 to 0 dBm
blocker: rtl extract
	signoff sim signoff/nyagnss_lna.toml blocker --corner tt,ss_hot,ff_cold --out build/blocker

# ---------------------------------------------------------------- sequencer bench
.PHONY: logic
logic: rtl model extract
	signoff sim signoff/nyagnss_lna.toml logic --corner tt --out build/logic-sim

# ---------------------------------------------------------------- layout
layout: build/gds/.drawn build/gds/lna_macro.gds

build/gds/.drawn: layout/draw_core.py
	$(PYTHON_EXE) layout/draw_core.py
	touch $@

build/gds/lna_macro.gds: build/gds/.drawn layout/draw_macro.py ip/lna_macro.spice $(LEAVES)
	$(PYTHON_EXE) layout/draw_macro.py

# Magic's netlist has a device per finger; the merge keeps its capacitors
extract: $(MERGED)

build/extracted/merged/%.spice: build/gds/.drawn ip/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py ip/$*.spice build/extracted/$*.spice $@

# Magic draws no device for the kit's ESD diodes: rf_esd gets its own
# netlist, and the macro is extracted without its two pairs, which are put
# back after the merge (per-finger netlist for lna_macro's own row)
build/extracted/rf_esd.spice: build/gds/.drawn ip/rf_esd.spice layout/esd_netlist.py
	$(PYTHON) layout/esd_netlist.py cell build/gds/rf_esd.gds ip/rf_esd.spice $@

build/extracted/bare/lna_macro_bare.spice: ip/lna_macro.spice layout/esd_netlist.py
	$(PYTHON) layout/esd_netlist.py bare $< $@

BARE := build/extracted/lna_macro_bare.spice

build/extracted/merged/lna_macro.spice: build/gds/lna_macro.gds build/extracted/bare/lna_macro_bare.spice \
		build/extracted/rf_esd.spice $(LEAVES) layout/merge_fingers.py layout/esd_netlist.py layout/macro_bare.toml
	signoff extract layout/macro_bare.toml lna_macro_bare
	$(PYTHON) layout/merge_fingers.py build/extracted/bare/lna_macro_bare.spice $(BARE) build/extracted/merged/lna_macro_bare.spice
	$(PYTHON) layout/esd_netlist.py join $(BARE) build/extracted/rf_esd.spice ip/lna_macro.spice build/extracted/lna_macro.spice
	$(PYTHON) layout/esd_netlist.py join build/extracted/merged/lna_macro_bare.spice build/extracted/rf_esd.spice \
		ip/lna_macro.spice $@

rules: layout
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

plots: layout
	$(PYTHON_EXE) layout/plot_layout.py $(DRAWN:%=build/gds/%.gds) build/gds/rf_esd.gds
	$(PYTHON_EXE) layout/plot_layout.py --no-text build/gds/lna_macro.gds

# LEF abstract of the macro: pins from the port labels, OBS over the rest
lef: build/lef/lna_macro.lef

build/lef/lna_macro.lef: build/gds/lna_macro.gds layout/write_lef.py
	$(PYTHON_EXE) layout/write_lef.py $< $@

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

# ----------------------------------------------------------------------------
# Makefile.inc    build of the sequencer co-simulation library
# ----------------------------------------------------------------------------

# vlnggen names the library after the first .v file it is given and takes
# no .sv names, so the sources are copied to .v first.
SEQUENCER_SOURCES   := rtl/lna_sequencer_cosim.sv rtl/lna_sequencer.sv
SEQUENCER_BUILD     := build/rtl
SEQUENCER_COSIM_SO  := $(SEQUENCER_BUILD)/lna_sequencer_cosim.so

.PHONY: sequencer-cosim
sequencer-cosim: $(SEQUENCER_COSIM_SO)

$(SEQUENCER_COSIM_SO): $(SEQUENCER_SOURCES) rtl/Makefile.inc
	mkdir -p $(SEQUENCER_BUILD)
	rm -rf $(SEQUENCER_BUILD)/lna_sequencer_cosim_obj_dir $@
	cp rtl/lna_sequencer_cosim.sv $(SEQUENCER_BUILD)/lna_sequencer_cosim.v
	cp rtl/lna_sequencer.sv $(SEQUENCER_BUILD)/lna_sequencer.v
	cd $(SEQUENCER_BUILD) && ngspice vlnggen -- --top-module lna_sequencer_cosim \
		lna_sequencer_cosim.v lna_sequencer.v
	test -f $@

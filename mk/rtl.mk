# Sequencer for d_cosim

RTL_BUILD := build/rtl
SEQUENCER_VVP := $(RTL_BUILD)/sequencer.vvp
SEQUENCER_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl
rtl: $(SEQUENCER_VVP)

# Compile the wrapper as top
$(SEQUENCER_VVP): $(SEQUENCER_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

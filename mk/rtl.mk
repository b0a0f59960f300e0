# Sequencer netlist

RTL_BUILD := build/rtl
SEQUENCER_NETLIST := benches/include/sequencer.spice
SEQUENCER_BUILT := $(RTL_BUILD)/sequencer.spice
SEQUENCER_SOURCES := rtl/sequencer.sv scripts/sequencer_netlist.py

.PHONY: rtl sequencer-netlist

# Fail on a committed netlist that the RTL no longer gives
rtl: $(SEQUENCER_BUILT)
	@cmp -s $(SEQUENCER_BUILT) $(SEQUENCER_NETLIST) || { echo "rtl: $(SEQUENCER_NETLIST) differs from $(SEQUENCER_BUILT); run make sequencer-netlist"; exit 1; }

# Synthesise the sequencer into XSPICE primitives
$(SEQUENCER_BUILT): $(SEQUENCER_SOURCES)
	python3 scripts/sequencer_netlist.py $@

# Renew the committed netlist
sequencer-netlist: $(SEQUENCER_BUILT)
	cp $(SEQUENCER_BUILT) $(SEQUENCER_NETLIST)

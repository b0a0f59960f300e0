# Logic netlists

RTL_BUILD := build/rtl
LOGIC_DESIGNS := sequencer decimator

.PHONY: rtl sequencer-netlist decimator-netlist

# Fail on a committed netlist that the RTL no longer gives
rtl: $(foreach design,$(LOGIC_DESIGNS),$(RTL_BUILD)/$(design).spice)
	@for design in $(LOGIC_DESIGNS); do \
		cmp -s $(RTL_BUILD)/$$design.spice benches/include/$$design.spice || \
		{ echo "rtl: benches/include/$$design.spice differs from $(RTL_BUILD)/$$design.spice; run make $$design-netlist"; exit 1; }; \
	done

# Synthesise each design into XSPICE primitives
$(RTL_BUILD)/%.spice: rtl/%.sv scripts/logic_netlist.py
	python3 scripts/logic_netlist.py --design $* $@

$(RTL_BUILD)/sequencer.spice: rtl/reset_synchroniser.sv

# Renew a committed netlist
sequencer-netlist decimator-netlist: %-netlist: $(RTL_BUILD)/%.spice
	cp $< benches/include/$*.spice

# Converter slice

CONFIG := signoff/slice.toml
CORNER ?= tt
BENCH ?= frame

include mk/rtl.mk

# KLayout's Python, or KLayout itself with the kit's macros
LAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r)

.PHONY: all test signoff sim conversion audit switches frame gain wake power_down ota1_dc noise loop bias_start model logic flow layout integ1 extraction plots clean

all: rtl

# Python and logic tests
test: rtl
	python3 -m pytest -q tests

# Whole sign-off run
signoff: rtl extraction
	signoff run $(CONFIG)

# One bench at one corner
sim: rtl extraction
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One conversion of -0.3 V at the typical corner
conversion: rtl extraction
	signoff sim $(CONFIG) frame --corner tt --at diff=-0.3 --at common=0

frame gain wake power_down ota1_dc noise loop bias_start model: rtl extraction
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Logic bench and OpenROAD flow, which no corner bears on
logic flow: rtl extraction
	signoff sim $(CONFIG) $@

# Charge audit of the first integrator, one frame's input windows
DIFF ?= 0.3
AUDIT_OUT ?= build/audit
audit: rtl
	signoff sim benches/charge_audit.toml charge_audit --corner $(CORNER) --at diff=$(DIFF) --at common=0 --out $(AUDIT_OUT)

# Switch table at ss_cold and tt, written to doc/switches.rst
switches:
	python3 scripts/switch_table.py

# First integrator layout and its sign-off
layout:
	$(LAYOUT_RUN) layout/integ1.py

integ1: layout
	signoff run signoff/integ1.toml

# Extraction of the drawn core with its fingers merged, for the slice benches
extraction: layout
	signoff extract signoff/integ1.toml --to build/extracted
	python3 scripts/merge_extraction.py build/extracted/integ1.spice cells/integ1.spice cells/ota1.spice \
		cells/cmfb.spice build/extracted/integ1_merged.spice

# Pictures for the documents
plots: rtl extraction
	$(LAYOUT_RUN) layout/integ1_plot.py
	signoff sim benches/plots.toml wake_start --corner tt -j 1 --out build/plots/wake
	python3 scripts/plot_curves.py --wake build/plots/wake/spec/wake_start/tt/wake_start.txt

# Crossed corners, run by hand and never by CI
# Use make -j2 crossed to keep to two ngspice runs at a time.
CROSSED_CONFIG := benches/crossed.toml
CROSSED_CORNERS := ss_cold_1v32 ff_hot_1v08 ff_cold ss_cold_rc_bcs ff_hot_rc_wcs
CROSSED_BENCHES := bias_start loop ota1_dc comparator clockgen power_down noise clocks20
# The noise bench moves to 85 C by its row, so at ff_cold it would repeat ff_hot. It runs on the
# schematic, because the estimate finds OTA1's devices by their hierarchical names.
CROSSED_RUNS := $(filter-out crossed/ff_cold/noise,$(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),crossed/$(corner)/$(bench))))

.PHONY: crossed $(CROSSED_RUNS)

crossed: $(CROSSED_RUNS)

$(CROSSED_RUNS): crossed/%: rtl
	signoff sim $(CROSSED_CONFIG) $(notdir $*) -j 1 --corner $(patsubst %/,%,$(dir $*)) \
		$(if $(filter ota1_dc,$(notdir $*)),--samples 2) $(if $(filter noise,$(notdir $*)),--schematic) \
		--out build/run/crossed_$(subst /,_,$*)

clean:
	rm -rf build

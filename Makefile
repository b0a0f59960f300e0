# Converter slice

CONFIG := signoff/slice.toml
CORNER ?= tt
BENCH ?= frame

include mk/rtl.mk

.PHONY: all test signoff sim conversion frame gain wake power_down ota1_dc noise loop bias_start clean

all: rtl

# Python and logic tests
test: rtl
	python3 -m pytest -q tests

# Whole sign-off run
signoff: rtl
	signoff run $(CONFIG)

# One bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One conversion of -0.3 V at the typical corner
conversion: rtl
	signoff sim $(CONFIG) frame --corner tt --at diff=-0.3,common=0

frame gain wake power_down ota1_dc noise loop bias_start: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build

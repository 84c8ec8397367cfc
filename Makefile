SIGNOFF ?= signoff
CONFIG := signoff/numqlo.toml
CORNER ?= tt
BUILD := build

.PHONY: all rtl quad startup range search check test clean

all: rtl

# LOGIC
rtl: $(BUILD)/rtl/bank_search_cosim.vvp

$(BUILD)/rtl/bank_search_cosim.vvp: rtl/bank_search_cosim.sv rtl/bank_search.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/bank_search_cosim.sv rtl/bank_search.sv

# BENCHES AT ONE CORNER
quad startup range:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

search: rtl
	$(SIGNOFF) sim $(CONFIG) search --corner tt --samples 0

# WHOLE SIGN-OFF AND TESTS
check: rtl
	bash .ci/run

test: rtl
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)

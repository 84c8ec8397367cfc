SIGNOFF ?= signoff
CONFIG := signoff/numqlo.toml
CORNER ?= tt
BUILD := build

.PHONY: all rtl layout extract layout-image core quad startup range tune search model agreement logic logic-cases search-corner startup-seeds codestep crossed mismatch-seeds settle envelope plots flow check test clean

all: rtl

# LOGIC
rtl: $(BUILD)/rtl/bank_search_cosim.vvp

$(BUILD)/rtl/bank_search_cosim.vvp: rtl/bank_search_cosim.sv rtl/bank_search.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/bank_search_cosim.sv rtl/bank_search.sv

# LAYOUT
# Magic leaves the resistor markers out of its GDS, so fix_gds.py adds them.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/qvco_core.gds

$(BUILD)/layout/qvco_core.gds: layout/qvco_core.tcl layout/cap_bank.tcl layout/fix_gds.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl < /dev/null > $(BUILD)/layout_magic.log 2>&1 || (tail -20 $(BUILD)/layout_magic.log; false)
	$(PYTHON_EXE) layout/fix_gds.py $@

# EXTRACTION
# Magic gives every finger its own device. merge_fingers.py joins them again, which runs four
# times faster and simulates the same.
extract: $(BUILD)/extracted/qvco_core_merged.spice

$(BUILD)/extracted/qvco_core_merged.spice: $(BUILD)/layout/qvco_core.gds circuits/qvco_core.spice circuits/cap_bank.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml qvco_core -D merged=
	python3 layout/merge_fingers.py $(BUILD)/extracted/qvco_core.spice $@

layout-image: $(BUILD)/layout/qvco_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/qvco_core_layout.png

# BENCHES AT ONE CORNER
quad startup range tune: extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

core: extract
	$(SIGNOFF) sim signoff/core.toml core --corner $(CORNER)

search: rtl extract
	$(SIGNOFF) sim $(CONFIG) search --corner tt --samples 0

model agreement: extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# The logic bench is an RTL simulation and runs without the extracted core.
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# LOGIC BENCH CASES
# The model's frequency tables at every corner are copied into the case file, so that the logic
# bench never reads another bench's output. Two corners run at a time.
LOGIC_CORNERS := tt,ss_cold,ss_hot,ff_hot,ss_bcs_hot
LOGIC_MODEL_RUN := $(SIGNOFF) sim -j 2 $(CONFIG) model --corner $(LOGIC_CORNERS) --samples 0 --out $(BUILD)/signoff/logic_model

logic-cases: extract
	rm -rf $(BUILD)/signoff/logic_model
	$(LOGIC_MODEL_RUN)
	python3 benches/logic_cases.py --runs $(BUILD)/signoff/logic_model --corners $(LOGIC_CORNERS) --command "$(LOGIC_MODEL_RUN)"

# DIGITAL FLOW
# The stock OpenROAD flow on bank_search, from synthesis to the final reports.
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# RECORDED RUNS
# Outside CI, which keeps noise seed 1. The start-up deck runs once a seed, at ss_hot unless
# SEED_CORNER is given. The code step runs from its own configuration, and each corner has its own
# folder, so that two corners can run side by side.
SEED_CORNER ?= ss_hot

startup-seeds: extract
	python3 benches/startup_seeds.py --corner $(SEED_CORNER) --seeds 1,2,5,9

codestep: extract
	$(SIGNOFF) sim benches/records.toml codestep --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/codestep.$(CORNER)

# The co-simulated search at the given CORNER, with the model's reachable codes there.
search-corner: rtl extract
	$(SIGNOFF) sim benches/records.toml search_corner --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/search.$(CORNER)

# The crossed corners of benches/records.toml, with the range bench alone at tt and both ends of
# the temperature range.
CROSSED := ff_hot_low,ss_cold_high,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot

crossed: extract
	$(SIGNOFF) sim -j 4 benches/records.toml quad startup range --corner $(CROSSED) --samples 0 --out $(BUILD)/signoff/crossed
	$(SIGNOFF) sim -j 2 benches/records.toml range --corner tt_cold,tt_hot --samples 0 --out $(BUILD)/signoff/crossed_tt

# Code 13 from the quad bench's kicked start to 100 ns, and the envelope's growth at code 31.
settle envelope: extract
	$(SIGNOFF) sim benches/records.toml $@ --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/$@.$(CORNER)

# Other draws of the 30 mismatch samples at tt, which CI takes with seed 1.
MISMATCH_SEEDS ?= 2 3

mismatch-seeds: extract
	for seed in $(MISMATCH_SEEDS); do \
		$(SIGNOFF) sim -j 4 $(CONFIG) quad --corner tt --samples 30 --seed $$seed --out $(BUILD)/signoff/mismatch.$$seed || exit 1; \
	done

# DATASHEET PLOTS
# Drawn from one sign-off run folder, outside CI. The script needs matplotlib (pip install
# matplotlib), which CI does not install. signoff does not record the commit of a run, so COMMIT
# must be given, and each plot is labelled with RUN_CONFIG and COMMIT.
RUN ?= $(BUILD)/signoff/numqlo
RUN_CONFIG ?= $(CONFIG)

plots:
	$(if $(COMMIT),,$(error give the commit of the run, e.g. make plots RUN=$(RUN) COMMIT=3280ac0))
	python3 doc/plots.py "$(RUN)" --config "$(RUN_CONFIG)" --commit "$(COMMIT)" --out doc

# WHOLE SIGN-OFF AND TESTS
check:
	bash .ci/run

test: rtl
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)

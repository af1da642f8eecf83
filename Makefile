# ============================================================================
# Makefile    build, demo and test targets of the dulsar column
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/dulsar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build
JOBS    ?= 2
COSIM   := $(BUILD)/sar_cosim.so
RTL     := rtl/sar_cosim.sv rtl/sar.sv
TIMING  := $(BUILD)/row_timing.sp
LAYOUT  := $(BUILD)/layout/comparator_core.gds
comma   := ,

.PHONY: all timing cosim layout layout-png logic flow demo test pytest signoff sweep model-runs linearity yield edges cf-doubled tables crossings doc clean

all: timing cosim layout

# ----------------------------------------------------------------- row timing for the decks
timing: $(TIMING)

$(TIMING): rtl/row_timing.svh benches/row_timing.py
	$(PYTHON) benches/row_timing.py $@

# ----------------------------------------------------------------- logic for d_cosim
# vlnggen names its library after the first .v file it sees, so with .sv
# sources it writes ".so"; the copy gives it a proper name. The copy is
# renamed into place, because ngspice runs that have the old library mapped
# crash when it is overwritten.
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/row_timing.svh
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen +incdir+../../rtl $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/.so $@.new && mv $@.new $@

# ----------------------------------------------------------------- drawn comparator core
layout: $(LAYOUT)
	@$(PYTHON) -c 'import gdstk; (x0, y0), (x1, y1) = gdstk.read_gds("$(LAYOUT)").top_level()[0].bounding_box(); \
	  print(f"comparator core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")'

$(LAYOUT): layout/comparator_core.py blocks/comparator_core.sp
	$(PYTHON) layout/comparator_core.py

layout-png: $(LAYOUT)
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/layout.png -r layout/render.py

# ----------------------------------------------------------------- SAR logic
# The testbench and reset test take seconds, the flow about 5 minutes on
# two cores. Each writes under the build folder.
logic:
	bash benches/sar_bench.sh
	bash benches/sar_reset.sh

flow:
	$(PYTHON) benches/sar_flow.py

# ----------------------------------------------------------------- use
demo: timing cosim layout
	signoff sim $(CONFIG) convert --corner typical

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the two small ones (about half a
# minute each, mostly on one core) take no time ahead of the column's run.
# Each writes its own folder under build/signoff/.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS)

signoff: timing cosim layout
	$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

test: timing cosim layout pytest signoff

# ----------------------------------------------------------------- crossing corners
# Each block's shortest bench beyond the three corners, outside CI. The
# table in doc/crossings.rst is generated from the run.
CROSSINGS        := slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives
CROSSING_BENCHES := pixel_loop dark front_gain sh_loop resolve excursion ladder dac_settle headroom

# A missed row still leaves its figure in the table, so the run's status
# is not fatal here.
crossings: timing cosim layout
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	$(PYTHON) doc/crossings.py $(BUILD)/crossings/spec doc/crossings.rst

# ----------------------------------------------------------------- charge sweep, outside CI
# About 40 minutes of one thread a corner. The tables land in doc/transfer/.
CORNERS := typical slow_cold fast_hot

sweep: timing cosim layout
	for corner in $(CORNERS); do \
	  signoff sim benches/sweep.toml sweep --corner $$corner --out $(BUILD)/sweep/$$corner || exit 1; \
	done

# ----------------------------------------------------------------- datasheet tables and plots
# RUN is the folder of a whole sign-off run, with one folder for each
# configuration, or NAME=FOLDER for each configuration.
RUN ?= $(BUILD)/signoff

doc:
	$(PYTHON) doc/interface.py
	$(PYTHON) doc/results.py $(RUN)
	$(PYTHON) doc/plots.py $(RUN)

# ----------------------------------------------------------------- model records, outside CI
# One run of the model bench at each corner (13 to 17 minutes of CPU each)
# leaves its parameters in MODEL_RUN; the records are made from it.
# A finished run is used again, so delete MODEL_RUN after a design change.
MODEL_RUN := $(BUILD)/model

model-runs: timing cosim layout
	test -n "$$(find $(MODEL_RUN) -name model_parameters.json 2>/dev/null)" || \
	  signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j $(JOBS) --out $(MODEL_RUN)

linearity: model-runs
	$(PYTHON) benches/model_records.py linearity $(MODEL_RUN) doc/model/linearity.txt

yield: model-runs
	$(PYTHON) benches/model_records.py yield $(MODEL_RUN) doc/model/yield.txt

edges: model-runs
	$(PYTHON) benches/model_records.py edges $(MODEL_RUN) doc/model/edges

# The planted fault of tests/faults/cf_doubled.patch against the model. The
# patch goes into a copy of the project, whose model bench runs at each
# corner. Where the tester refuses the patched column the bench fails after
# it has written the model's terms, so its status is not fatal here.
FAULT_COPY := $(BUILD)/cf_doubled

cf-doubled: model-runs
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	tar -c --exclude=./$(BUILD) --exclude=./.git . | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 --quiet < tests/faults/cf_doubled.patch
	$(MAKE) -C $(FAULT_COPY) timing cosim layout > $(FAULT_COPY).log 2>&1
	-cd $(FAULT_COPY) && signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j $(JOBS) \
	  --out $(BUILD)/model >> ../cf_doubled.log 2>&1
	$(PYTHON) benches/model_records.py cf-doubled $(MODEL_RUN) doc/model/cf_doubled.txt --patched $(FAULT_COPY)/$(BUILD)/model

# ----------------------------------------------------------------- generated tables
tables:
	$(PYTHON) tables/gmid.py

clean:
	rm -rf $(BUILD)

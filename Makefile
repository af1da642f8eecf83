# ============================================================================
# Makefile    build, demo and test targets of the dulsar column
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/dulsar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build
COSIM   := $(BUILD)/sar_cosim.so
RTL     := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: all cosim demo test pytest signoff sweep tables clean

all: cosim

# ----------------------------------------------------------------- logic for d_cosim
# vlnggen names its library after the first .v file it sees, so with .sv
# sources it writes ".so"; the copy gives it a proper name.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/.so $@

# ----------------------------------------------------------------- use
demo: cosim
	signoff sim $(CONFIG) convert --corner typical

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: cosim pytest signoff

# ----------------------------------------------------------------- charge sweep, outside CI
# About 40 minutes of one thread a corner. The tables land in doc/transfer/.
CORNERS := typical slow_cold fast_hot

sweep: cosim
	for corner in $(CORNERS); do \
	  signoff sim benches/sweep.toml sweep --corner $$corner --out build/sweep/$$corner || exit 1; \
	done

# ----------------------------------------------------------------- generated tables
tables:
	$(PYTHON) tables/gmid.py

clean:
	rm -rf $(BUILD)

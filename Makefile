# ==============================================================================
# Makefile  Build, test and sign-off targets for mikstrobeclock
# ==============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD     := build
VENV      := $(BUILD)/venv
PYTHON    := $(VENV)/bin/python
CONFIG    := signoff/mikstrobeclock.toml
CROSSINGS := runs/crossings.toml

CELLS     := refbuf bbpd div2 div678 dco_core dac bias outbuf decap
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL       := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup netlists rtl test lock signoff crossings clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/logic.vvp

$(BUILD)/rtl/logic.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Tests, main job and sign-off
# ------------------------------------------------------------------------------
test: setup netlists rtl
	bash tests/run

lock: setup netlists rtl
	signoff sim $(CONFIG) loop --corner typical

signoff: setup netlists rtl
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Block benches at the range crossings (outside CI)
# ------------------------------------------------------------------------------
CROSSING_BENCHES := dco ringstart bias dac outbuf refbuf decap divider bbpd
CROSSING_OUT     := $(BUILD)/signoff-crossings
CROSSING_RUN     := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 2 --out $(CROSSING_OUT)

# The values are kept and summarised even when a row misses, and the target
# then fails with the status of the run.
crossings: netlists
	@commit=$$(git describe --always --dirty); start=$$(date +%s); \
	$(CROSSING_RUN); status=$$?; \
	mkdir -p runs/crossings; \
	cp $(CROSSING_OUT)/spec/values.csv $(CROSSING_OUT)/spec/table.md runs/crossings/ || exit 1; \
	for table in $(CROSSING_OUT)/spec/dco/*/dco_table.csv; do \
	  cp $$table runs/crossings/dco_table_$$(basename $$(dirname $$table)).csv || exit 1; \
	done; \
	$(PYTHON) -m mikstrobeclock.specsummary $(CROSSINGS) runs/crossings/values.csv runs/crossings/summary.md \
	  --command "make crossings ($(CROSSING_RUN))" --commit "$$commit" \
	  --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --minutes $$(( ($$(date +%s) - start + 30) / 60 )) || exit 1; \
	exit $$status

clean:
	rm -rf $(BUILD)

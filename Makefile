# ============================================================================
# Makefile                tables, benches, plots and tests of anslim
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/anslim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCHES := eye ac tempsweep cell loop mismatch wakeup power ctrl

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps tables rtl $(BENCHES) eye-plot test signoff pending check

all: tables rtl

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# gm/ID and delay tables
# ----------------------------------------------------------------------------
tables: build/tables/.done

build/tables/.done: scripts/gmid.py | deps
	$(PYTHON) -m scripts.gmid --out build/tables
	touch $@

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include doc/datasheet.mk
include layout/layout.mk
include scripts/offset.mk

# ----------------------------------------------------------------------------
# Benches at one corner (make ac CORNER=ss_hot)
# ----------------------------------------------------------------------------
$(BENCHES): rtl extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

eye-plot: rtl deps extract
	signoff sim $(CONFIG) eye --corner tt --samples 0
	$(PYTHON) -m scripts.eye_plot build/signoff/anslim.sim.eye/spec/eye/tt/eye.dat build/eye_tt.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the drawn blocks' checks leave
# cores idle while the channel's sign-off runs. The channel's is the longest,
# so the others run at a lower priority and take only the cores that it
# leaves. Each log is printed whole once all have ended, and any failed run
# fails the target.
signoff: rtl deps
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	    priority=10; [ $$config = $(CONFIG) ] && priority=0; \
	    nice -n $$priority signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

include signoff/crossed/crossed.mk

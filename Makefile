# ingtapdriver
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv build layout layout-plot tables lane model codes margin-vs-taps logic flow flow-plot test signoff check clean

all: build

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Generated sources must match their generators
build: venv layout
	python3 circuits/tx_slice.py
	git diff --exit-code -- circuits/tx_slice.spice

# The drawn selector is built from its script on every run, and never committed
layout: venv
	python3 layout/selector_main.py build/layout/selector_main.gds

layout-plot: layout
	python3 layout/plot.py build/layout/selector_main.gds doc/plots/selector_main_layout.png

tables: venv
	python3 tables/sweep.py --run build/tables

# The committed eye in doc/plots is redrawn only when asked, with PLOT=doc/plots/eye_short_typical.png
PLOT ?= build/lane/eye_short_typical.png
TRAINING_PLOT ?= build/lane/training_trace.png

lane: build
	mkdir -p $(dir $(PLOT)) $(dir $(TRAINING_PLOT))
	python3 benches/lane.py --corner typical --plot $(PLOT) --training-plot $(TRAINING_PLOT)

# The lane bench's block decks at typical, with COM and the line figures, and no lane deck
model: build
	python3 benches/lane.py --corner typical --model

# Training at typical on the block decks' model, into the committed record
codes: build
	python3 benches/lane.py --corner typical --write-codes

# COM on the long channel at the four corners for 1 to 5 active taps, into doc/margin_vs_taps.md
# and its plot. Each corner's block decks take 10 to 12 CPU minutes, and MARGIN_JOBS corners run
# side by side.
MARGIN_JOBS ?= 1

margin-vs-taps: build
	python3 benches/margin.py --jobs $(MARGIN_JOBS)

logic: venv
	python3 benches/logic.py

# The stock OpenROAD flow on tx_logic into build/flow, timed at the slow and fast Liberty corners
flow:
	python3 benches/flow.py

# The committed plot is redrawn from the last flow run, which `make flow` leaves in build/flow
flow-plot: venv
	python3 layout/plot_routed.py build/flow/results/ihp-sg13g2/tx_logic/base/6_final.gds \
		doc/plots/tx_logic_layout.png --cell tx_logic --title "routed by the stock OpenROAD flow (make flow)"

test: venv
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

# The two configurations run side by side, with -j shares that add up to the cores. Under signoff
# a bench holds one core token. selector_main's six selector runs fit on one core beside the
# lane's four corners, which set the length of the whole run.
JOBS_SELECTOR := 1
JOBS_LANE := $(shell expr $(CORES) - $(JOBS_SELECTOR) \| 1)

signoff: build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@test "$(sort $(CONFIGS))" = "signoff/lane.toml signoff/selector_main.toml" \
		|| { echo "a configuration in signoff/ has no -j share: $(CONFIGS)" >&2; exit 1; }
	@mkdir -p build/logs
	@signoff run signoff/lane.toml -j $(JOBS_LANE) > build/logs/signoff_lane.log 2>&1 & lane=$$!; \
	signoff run signoff/selector_main.toml -j $(JOBS_SELECTOR) > build/logs/signoff_selector_main.log 2>&1 & selector=$$!; \
	wait $$selector; selector_status=$$?; cat build/logs/signoff_selector_main.log; \
	wait $$lane; lane_status=$$?; cat build/logs/signoff_lane.log; \
	test $$selector_status -eq 0 && test $$lane_status -eq 0

check: test signoff

clean:
	rm -rf build

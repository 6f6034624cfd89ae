# ingtapdriver
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv build tables lane logic test signoff check clean

all: build

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Generated sources must match their generators
build: venv
	python3 circuits/tx_slice.py
	git diff --exit-code -- circuits/tx_slice.spice

tables: venv
	python3 tables/sweep.py --run build/tables

lane: build
	python3 benches/lane.py --corner typical --plot doc/plots/eye_short_typical.png

logic: venv
	python3 benches/logic.py

test: venv
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build

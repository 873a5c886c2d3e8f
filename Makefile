# BANTOS build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C_3v3
BENCH ?= trim
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: transfer sim test unit signoff pending clean

# Typical-corner transfer: trim at 27 C and sweep -40 to 125 C
transfer:
	signoff sim signoff/bantos.toml trim --corner $(CORNER) --samples 0

# One bench at one corner, for example: make sim BENCH=stress CORNER=ff_125C_3v6
sim:
	signoff sim signoff/bantos.toml $(BENCH) --corner $(CORNER) --samples 0

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build

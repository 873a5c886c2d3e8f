# BANTOS build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C_3v3
BENCH ?= trim
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: transfer sim test unit layout png datasheet crossings model-transfer model-error model-parameters signoff pending clean

# Typical-corner transfer: trim at 27 C and sweep -40 to 125 C
transfer: layout
	signoff sim signoff/bantos.toml trim --corner $(CORNER) --samples 0

# One bench at one corner, for example: make sim BENCH=stress CORNER=ff_125C_3v6
sim: layout
	signoff sim signoff/bantos.toml $(BENCH) --corner $(CORNER) --samples 0

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest matplotlib

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Drawn cells: each layout/CELL.tcl writes build/gds/CELL.gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	@echo "magic $< -> $@ (log in build/gds/$*.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	@test -f $@ || { tail -20 build/gds/$*.log; echo "$< wrote no $@"; exit 1; }

# Pictures of the drawn cells in doc/, needs the klayout Python module
png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(patsubst build/gds/%.gds,%,$(LAYOUTS))

# Datasheet curves and characteristics table from the sign-off runs
RUN ?= build/signoff/bantos
CORE_RUN ?= build/signoff/bantos_core
datasheet: $(PYTHON)
	$(PYTHON) scripts/datasheet.py $(RUN) $(CORE_RUN)

# Every testbench at the crossings of the ranges, eight at a time, outside CI; logs in build/crossings
CROSSINGS := ss_n40C_3v0 ff_125C_3v0 ff_n40C_3v6 ss_125C_3v0 ff_reshigh_n40C_3v6 ss_reslow_125C_3v0
CROSSING_BENCHES := power supply stability trim stress vddl_loss
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
		xargs -P 8 -n 2 sh -c 'echo "crossings: $$0 at $$1"; signoff sim crossings/bantos.toml $$0 --corner $$1 --samples 0 \
			--out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 || true'
	@cat build/crossings/*.log | grep -E '^(row|[a-z]+ [a-z0-9_]+C_3v[06]|[a-z]+ [a-z0-9_]+ vdd)' || true

# Records from the Verilog-A model, with the parameters of a sign-off run
model-transfer model-error model-parameters: model-%: $(PYTHON)
	$(PYTHON) -m bantos.model_records $* --run $(RUN)

signoff: layout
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

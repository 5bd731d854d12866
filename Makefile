# ottswitchsizer build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PY ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CELL := bsw_fast
WIRING ?= designs/$(CELL).wiring.json
VARIANT ?= cells/$(CELL)_wired.spice

.PHONY: all netlist variant layout wiring tables equations test clean

all: netlist variant layout

netlist:
	@echo "== netlist: designs/$(CELL).json -> cells/$(CELL).spice, benches/stress.sp"
	$(PY) -m ottswitchsizer netlist designs/$(CELL).json
	$(PY) -m ottswitchsizer stress-deck designs/$(CELL).json -o benches/stress.sp

# Schematic with the lumped wiring of the latest extraction, for sizing before the layout is drawn
variant:
	@echo "== variant: designs/$(CELL).json and $(WIRING) -> $(VARIANT)"
	$(PY) -m ottswitchsizer netlist designs/$(CELL).json --wiring $(WIRING) -o $(VARIANT)

layout:
	@echo "== layout: designs/$(CELL).json -> build/mag/$(CELL).mag, build/gds/$(CELL).gds"
	$(PY) -m ottswitchsizer layout designs/$(CELL).json

# Take the wiring from the layout's own capacitance extraction; run make layout first
wiring:
	@echo "== wiring: build/layout/extract/$(CELL).spice -> $(WIRING)"
	$(PY) -m ottswitchsizer wiring build/layout/extract/$(CELL).spice --design designs/$(CELL).json -o $(WIRING) \
		--from "the layout of designs/$(CELL).json at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"

# Device tables of the sizing corners from single-device runs; written into tables/ and committed
tables:
	@echo "== tables: single-device ngspice runs in build/tables -> tables/"
	$(PY) -m ottswitchsizer tables

# Set each equation beside its static ngspice case at tt
equations:
	@echo "== equations: designs/$(CELL).json at tt"
	$(PY) -m ottswitchsizer equations designs/$(CELL).json --corner tt

# Keep both logs, so the pytest summary and the signoff verdict can be shown again
test:
	@mkdir -p build
	@echo "== test: pytest"
	$(PY) -m pytest -v 2>&1 | tee build/pytest.log
	@echo "== test: signoff run signoff/$(CELL).toml"
	signoff run signoff/$(CELL).toml 2>&1 | tee build/signoff_$(CELL).log

clean:
	@echo "== clean: build/, spec/ and Python caches"
	rm -rf build spec .pytest_cache
	find . \( -path ./.git -o -path ./.venv -o -path ./.venv-hdl21 \) -prune \
		-o -name __pycache__ -type d -prune -exec rm -rf {} +

# ottswitchsizer build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PY ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CELL := bsw_fast

.PHONY: all netlist layout test clean

all: netlist layout

netlist:
	@echo "== netlist: designs/$(CELL).json -> cells/$(CELL).spice, benches/stress.sp"
	$(PY) -m ottswitchsizer netlist designs/$(CELL).json
	$(PY) -m ottswitchsizer stress-deck cells/$(CELL).spice -o benches/stress.sp

layout:
	@echo "== layout: designs/$(CELL).json -> build/mag/$(CELL).mag, build/gds/$(CELL).gds"
	$(PY) -m ottswitchsizer layout designs/$(CELL).json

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

# vinprim build

PYTHON ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python
CONFIGS := $(wildcard signoff/*[!s].toml)

.PHONY: setup views gds netlist test signoff clean

setup: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements/main.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements/main.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

$(VENV_HDL)/.done: requirements/hdl21.txt
	$(PYTHON) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install -q -r requirements/hdl21.txt
	$(VENV_HDL)/bin/pip install -q --no-deps -e .
	touch $@

views: gds netlist

gds: $(VENV)/.done
	$(PY) -m vinprim.layout.build build/gds

netlist: $(VENV_HDL)/.done
	$(PY_HDL) -m vinprim.netlist.build build/netlist

test: setup
	$(PY) -m pytest -q

signoff: setup views
	@status=0; for config in signoff/comparator.toml; do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

clean:
	rm -rf build

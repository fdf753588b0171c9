# vinprim build

PYTHON ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python


.PHONY: setup views gds netlist test study signoff mc crossings clean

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

# Fig. 8 sweep, which rewrites doc/regeneration.rst
study: $(VENV)/.done
	$(PY) studies/fig8/run.py

# Run every configuration and fail on a FAIL or ERROR verdict
CONFIGS := signoff/comparator.toml signoff/primitives.toml signoff/regfile.toml
# Cells whose res_high_po sizes are checked after the runs, because signoff's lvs does not compare resistor bodies
RESISTOR_CELLS := resistor_array_small resistor_array_medium resistor_array_large resistor_reference \
	resistor_array_comparator

signoff: setup views
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  log=build/signoff-$$(basename $$config .toml).txt; \
	  signoff run $$config > $$log 2>&1 || status=1; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	$(PY) -m vinprim.analysis.resistors comparator comparator || status=1; \
	$(PY) -m vinprim.analysis.resistors primitives $(RESISTOR_CELLS) || status=1; \
	$(PY) studies/resistor_value/second.py || status=1; \
	exit $$status

# Offset record outside CI, at tt and at ss_1v60_n40, the corner of the largest sigma in
# the 40-sample runs at every corner.
# signoff sim exits 1 when the sigma row is missed, which still leaves a record.
MC_SAMPLES ?= 500
MC_CORES ?= 2
MC_CORNERS ?= tt_1v80_27,ss_1v60_n40
MC_COMMAND = signoff sim signoff/comparator.toml offset --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j $(MC_CORES) --out build/mc

mc: setup views
	@mkdir -p build; echo "$(MC_COMMAND)"; \
	$(MC_COMMAND) > build/mc.txt 2>&1; status=$$?; cat build/mc.txt; \
	test $$status -le 1 || exit $$status
	$(PY) studies/offset_mc/record.py --runs build/mc/spec/offset --corners $(MC_CORNERS) \
	  --samples $(MC_SAMPLES) --command "$(MC_COMMAND)" --out studies/offset_mc/record.txt

# Corner crossings outside CI, both short benches once at each crossing of crossings.toml.
# signoff sim exits 1 when a row is missed there, and the table still flags the miss.
CROSSINGS_OUT ?= build/crossings
CROSSINGS_COMMAND = signoff sim signoff/crossings.toml regen overdrive --corner $$corners -j 2 --out $(CROSSINGS_OUT)

crossings: setup views
	@mkdir -p build; corners=$$($(PY) studies/crossings/table.py corners) || exit 1; \
	command="$(CROSSINGS_COMMAND)"; echo "$$command"; \
	$$command > $(CROSSINGS_OUT).txt 2>&1; status=$$?; cat $(CROSSINGS_OUT).txt; \
	test $$status -le 1 || exit $$status; \
	$(PY) studies/crossings/table.py table --runs $(CROSSINGS_OUT) --command "$$command" \
	  --out $(CROSSINGS_OUT)_table.rst

clean:
	rm -rf build

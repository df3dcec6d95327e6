PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(abspath $(VENV)/bin):$(PATH)

.PHONY: all venv test sizing signoff crossings results rules clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

sizing: venv
	$(PY) -m caelum.sizing

signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

crossings: venv
	signoff run crossings/caelum_lna.toml

results: venv
	$(PY) tools/results_table.py

rules: venv
	$(PY) rules/layout_rules.py build/layout/lna_core.gds

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(abspath $(VENV)/bin):$(PATH)

# KLayout's Python is the EDA install's where there is one, else the venv's pinned package
KLAYOUT_PY := $(or $(PYTHON_EXE),$(PY))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all venv test sizing signoff crossings results rules clean layout layout-png model datasheet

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

# The leaf cells' configurations run side by side, and then the IP's alone with every core, so that
# none of its long transients shares a core with another configuration's work. Each writes its own
# log, and the logs are printed once all are done.
IP_CONFIG := signoff/caelum_lna.toml
LEAF_CONFIGS := $(filter-out $(IP_CONFIG),$(CONFIGS))
signoff: venv
	@mkdir -p build; status=0; pids=""; \
	for config in $(LEAF_CONFIGS); do (signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1) & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	signoff run $(IP_CONFIG) > build/$$(basename $(IP_CONFIG) .toml).signoff.log 2>&1 || status=1; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

clean:
	rm -rf build

crossings: venv
	signoff run crossings/caelum_lna.toml --only spec
	$(PY) tools/results_table.py --crossings

results: venv
	$(PY) tools/results_table.py

# The model bench at one corner on the drawn core, bypass path and stack shunts (make layout first). Its parameter file lands
# in build/signoff/caelum_lna.sim.model/spec/model/$(CORNER)
CORNER ?= tt
model: venv
	signoff sim signoff/caelum_lna.toml model --corner $(CORNER) --samples 0

# doc/datasheet.md, its plots and model/params from the last whole sign-off run (make signoff)
datasheet: venv
	$(PY) tools/datasheet.py build/signoff/caelum_lna

rules: venv
	for cell in $(LAYOUT_CELLS); do $(PY) rules/layout_rules.py build/layout/$$cell.gds || exit 1; done

# Magic draws the core around the kit's npn13G2 cells, and mode_control, the bypass path and the
# stack shunts from the kit's generators, and each GDS then gets EXTBlock over the rppd. The Magic GDS
# are removed first, so that a script that stops early leaves nothing to finish.
LAYOUT_CELLS := lna_core mode_control bypass_switch stack_shunts
layout: $(if $(PYTHON_EXE),,venv)
	mkdir -p build/layout
	rm -f $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell)_magic.gds build/layout/$(cell).gds)
	$(KLAYOUT_PY) layout/kit_cells.py pcells build/layout/kit_cells.gds
	for cell in $(LAYOUT_CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || exit 1; \
	  $(KLAYOUT_PY) layout/kit_cells.py extblock build/layout/$${cell}_magic.gds build/layout/$$cell.gds || exit 1; \
	done

layout-png: layout
	$(KLAYOUT_PY) layout/lna_core_png.py build/layout/lna_core.gds doc/lna_core.png

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
BUILD := build
CELLS := sky130_dc_sc_lv__inv_1 sky130_dc_sc_lv__tapvpwrvgnd_1
CONFIG := signoff/sky130_dc_sc_lv.toml

# each step prints its own wall time
timed = @start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv cells lef-update unit signoff pending test library clean

all: library

venv:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'

cells:
	$(call timed,cells,$(PYTHON) -m layout.build --out $(BUILD) $(CELLS))

# copy freshly built LEF over the committed views; signoff's rebuilt check compares them
lef-update: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

unit:
	$(call timed,unit,$(PYTHON) -m pytest -q)

signoff: cells
	$(call timed,signoff,signoff run $(CONFIG) | tee $(BUILD)/signoff.txt; tail -n 1 $(BUILD)/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)')

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

library: cells signoff pending

clean:
	rm -rf $(BUILD)

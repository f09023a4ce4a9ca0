PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
READY := $(VENV)/.ready
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts test study-rfb clean

all: layouts

$(READY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

layouts: $(READY)
	$(PY) -m stagm.build design/ina_cells.toml --out build

test: all
	$(PY) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

study-rfb: $(READY)
	$(PY) -m stagm.rfb --out build/rfb --csv doc/rfb_leakage.csv

clean:
	rm -rf build

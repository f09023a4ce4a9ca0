PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
READY := $(VENV)/.ready
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts tables tables-tt test study-rfb study-tables clean

all: layouts

$(READY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

layouts: $(READY)
	$(PY) -m stagm.build design/ina_cells.toml --out build

# every device and pseudo-resistor table, into the committed folder
tables: $(READY)
	$(PY) -m stagm.tables --out tables --work build/table-runs

# the typical-corner tables again, for signoff to compare with the committed ones
tables-tt: $(READY)
	$(PY) -m stagm.tables --out build/tables --work build/table-runs-tt --process tt

test: all tables-tt
	$(PY) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

study-rfb: $(READY)
	$(PY) -m stagm.rfb --out build/rfb --csv doc/rfb_leakage.csv

study-tables: $(READY)
	$(PY) -m stagm.table_study --work build/table-study --csv doc/table_accuracy.csv

clean:
	rm -rf build

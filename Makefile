PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
READY := $(VENV)/.ready
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts tables tables-tt size netlist rebuild proof loop-probe test mc-long overload-mc overload-cases study-rfb study-tables clean

all: layouts size netlist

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

# the design point from the locked limits and the tables, and the netlist rendered from it
size: $(READY)
	$(PY) -m stagm.sizer --limits signoff/ina.limits.toml --tables tables --out design/ina.toml

netlist: $(READY)
	$(PY) -m stagm.netlist design/ina.toml --out netlist/ina.spice

# both again into build/, for signoff to compare with the committed ones
rebuild: $(READY)
	$(PY) -m stagm.sizer --limits signoff/ina.limits.toml --tables tables --out build/design/ina.toml
	$(PY) -m stagm.netlist build/design/ina.toml --out build/netlist/ina.spice

# the sizer's device predictions against ngspice at tt, 37 C, 1.8 V
proof: $(READY)
	$(PY) -m stagm.proof --design design/ina.toml --netlist netlist/ina.spice --work build/proof

# the differential loop gain by a Tian probe at tt, 37 C, 1.8 V, and its Bode plot, outside CI
loop-probe: $(READY)
	$(PY) -m stagm.loop_probe --netlist netlist/ina.spice --work build/loop_probe --plot doc/loop_gain.png

test: layouts tables-tt rebuild proof
	$(PY) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the mismatch rows over 500 samples at the typical corner, outside CI
mc-long: $(READY)
	$(PY) -m stagm.mc_long --out doc/mc_long.rst

# the overload bench over 30 mismatch samples at tt and at sf, 0 C, 1.62 V, outside CI
overload-mc: $(READY)
	signoff sim signoff/ina.toml overload --corner tt_37c_1v80,sf_0c_1v62 --schematic --samples 30 --out build/overload-mc

# the design review's overload cases (differences of 5 mV to 100 mV, common-mode shifts, outputs pulled
# to either rail) at tt and at fs, 60 C, 1.98 V, outside CI
overload-cases: $(READY)
	signoff sim signoff/studies/overload_cases.toml overload_cases --corner tt_37c_1v80,fs_60c_1v98 --schematic --samples 0 --out build/overload-cases

study-rfb: $(READY)
	$(PY) -m stagm.rfb --out build/rfb --csv doc/rfb_leakage.csv

study-tables: $(READY)
	$(PY) -m stagm.table_study --work build/table-study --csv doc/table_accuracy.csv

clean:
	rm -rf build

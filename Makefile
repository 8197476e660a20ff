PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# one thread a run, the filament solution's BLAS too
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
PYTHON ?= python3
VENV := .venv
CONFIG := signoff/bpa_1g9.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup kit spiral spiral-plots spiral-convergence spiral-check size netlist benches check tables tables-timing table-plots layout signoff test budget hand-sweep review-studies clean

all: kit tables size spiral netlist signoff

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# kit values with their files and lines; generated and committed
kit: setup
	$(VENV)/bin/qtank kit --kit sky130A

# the chosen spiral's report and both bench models, from design.toml's inductance; generated and committed
spiral: size
	$(VENV)/bin/qtank spiral

spiral-plots: kit
	$(VENV)/bin/qtank spiral --plots docs/spiral

# the filament solution's convergence run, printed for docs/spiral.md
spiral-convergence: kit
	$(VENV)/bin/python -m qtank.peec

# the bench model in ngspice at each corner against the tool's figures
spiral-check: spiral
	$(VENV)/bin/qtank spiral --ngspice

# the inductance search, and every size, code width and predicted figure of the band; generated and committed
size: kit tables
	$(VENV)/bin/qtank size bands/bpa_1g9.toml

# the stage's schematic from design.toml, and the unequal-cell case's from its own; generated and committed
netlist: size
	$(VENV)/bin/qtank netlist
	$(VENV)/bin/qtank netlist --design tests/cases/bpa_1g9_unequal.toml --out tests/cases/bpa_1g9_unequal.spice

# every bench of the generated stage at each corner, on its schematic; see docs/benches.md
BENCHES := ac noise kick tail gzero gzero_unequal
benches:
	for bench in $(BENCHES); do for corner in tt ss ff; do \
		signoff sim $(CONFIG) $$bench --schematic --corner $$corner || exit 1; done; done

# the tank model's figures for the committed schematic held against ac, noise, tail and gzero at each corner;
# see docs/check.md
check: setup tables
	$(VENV)/bin/qtank check

# gm/ID tables of both devices at the specification's corners, into build/tables
tables: build/tables/report.txt

build/tables/report.txt: $(VENV)/ready qtank/tables.py qtank/junction.py qtank/rawfile.py qtank/corners.py signoff/bpa_1g9.limits.toml
	$(VENV)/bin/qtank tables

# the build on two cores, beside one corner's grid one operating point at a time; see docs/tables.md
tables-timing: setup
	$(VENV)/bin/qtank tables --jobs 2 --op-slice

table-plots: tables
	$(VENV)/bin/python -m qtank.tableplots --tables build/tables --out docs/tables

layout: build/mag/bpa_1g9_core.mag

build/mag/bpa_1g9_core.mag: layout/bpa_1g9_core.tcl
	rm -rf build/mag
	mkdir -p build
	$(MAGIC) layout/bpa_1g9_core.tcl > build/layout.txt 2>&1 || (cat build/layout.txt; exit 1)
	test -s $@ || (cat build/layout.txt; exit 1)

signoff: layout
	signoff run $(CONFIG)

# the committed generated files are held against fresh runs in scratch folders, never rewritten here; the
# benches that qtank check runs (tests/test_check.py) are not run twice, so only kick runs after the tests
test: setup layout tables
	$(VENV)/bin/pytest -q
	$(MAKE) benches BENCHES=kick
	signoff run $(CONFIG)

# 1 us transient of the extracted core, timed; see docs/budget.md
budget: layout
	signoff run $(CONFIG) --only pex
	/usr/bin/time -p ngspice -b benches/budget_tran.sp

hand-sweep:
	ngspice -b benches/hand_sweep.sp

review-studies:
	for deck in integration_step temperature_margin detector_edge large_signal_pull; do ngspice -b benches/review/$$deck.sp; done

clean:
	rm -rf build $(VENV)

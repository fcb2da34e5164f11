# lipzerodriver build

CELLS := bias pair stage2 comp gain_net
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff runs the benches' post scripts with the python3 that PATH gives
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/core.tcl layout/pair.tcl layout/stage2.tcl layout/comp.tcl

.PHONY: all netlists shadows layout layout-png signoff table pending test pytest corners crossings mutants thd-floor diagram datasheet-plots datasheet-table sweeps clean kit
# xschem runs started together can drop netlists, so the leaf cells go one after another
.NOTPARALLEL:

# A wrong PDK_ROOT otherwise shows up only as xschem's "Error 1" or Magic's unknown sky130:: commands.
KIT_PROBLEM := $(if $(PDK_ROOT),$(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),,PDK_ROOT=$(PDK_ROOT) holds no sky130A kit (no sky130A/libs.tech/xschem/xschemrc there)),PDK_ROOT is not set; point it at the folder that holds sky130A)
# the per-code configuration runs once for each gain code but 01, as codes-00 to codes-11;
# code 01 is the driver's, measured by signoff/driver.toml alone
CODES := 00 10 11
SIGNOFF_RUNS := build/signoff/core/spec/table.md build/signoff/driver/spec/table.md \
	$(CODES:%=build/signoff/codes-%/spec/table.md) build/signoff/gain_change/spec/table.md

kit:
	$(if $(KIT_PROBLEM),$(error $(KIT_PROBLEM)))
	@true

all: signoff table pending

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS) shadows

build/xschem/%.spice: xschem/%.sch | kit
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

shadows: build/spice/shadows.spice

build/spice/shadows.spice: scripts/shadows.py build/xschem/pair.spice build/xschem/stage2.spice build/xschem/comp.spice
	@mkdir -p build/spice
	python3 scripts/shadows.py build/xschem $@

layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT_SOURCES) | kit
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1
	@grep -q "core.gds written" build/layout/magic.log || { echo "magic wrote no core.gds; see build/layout/magic.log"; exit 1; }

# the committed picture of the core, drawn with the kit's layer colours
layout-png: build/layout/core.gds
	@[ -n "$(PYTHON_EXE)" ] && "$(PYTHON_EXE)" -c 'import klayout.lay' 2> /dev/null || \
		{ echo "layout-png needs PYTHON_EXE, a Python with KLayout's klayout.lay module (it is '$(PYTHON_EXE)')"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds core doc/core_layout.png

# Every configuration in signoff/ runs whole, and a failure of one still lets the others run.
# The per-code runs and the gain change go side by side after the driver; each keeps its output
# in build/signoff/NAME.log, printed in order when all have ended.
signoff: $(PYTHON) netlists layout
	@status=0; \
	$(WITH_VENV) signoff run signoff/core.toml || status=1; \
	$(WITH_VENV) signoff run signoff/driver.toml || status=1; \
	for code in $(CODES); do \
		( $(WITH_VENV) signoff run signoff/codes.toml -D code=$$code > build/signoff/codes-$$code.log 2>&1; \
		  echo $$? > build/signoff/codes-$$code.status ) & \
	done; \
	( $(WITH_VENV) signoff run signoff/gain_change.toml > build/signoff/gain_change.log 2>&1; \
	  echo $$? > build/signoff/gain_change.status ) & \
	wait; \
	for run in $(addprefix codes-,$(CODES)) gain_change; do \
		cat build/signoff/$$run.log; \
		[ "$$(cat build/signoff/$$run.status 2> /dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

table:
	@for file in $(SIGNOFF_RUNS); do \
		[ -f $$file ] || { echo "$$file is missing: run make signoff (or make) first"; exit 1; }; \
	done
	@for file in $(SIGNOFF_RUNS); do echo "$$file:"; cat $$file; echo; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# codes.toml and gain_change.toml hold their own corners, and each code runs on its own settings,
# the driver's on code 01's
corners:
	@status=0; \
	python3 scripts/check_corners.py signoff/driver.toml signoff/driver.limits.toml build/signoff/driver/spec benches/codes/code_01.spice || status=1; \
	for code in $(CODES); do \
		python3 scripts/check_corners.py signoff/codes.toml signoff/codes.toml build/signoff/codes-$$code/spec benches/codes/code_$$code.spice || status=1; \
	done; \
	python3 scripts/check_corners.py signoff/gain_change.toml signoff/gain_change.toml build/signoff/gain_change/spec || status=1; \
	exit $$status

pytest: $(PYTHON) netlists
	$(PYTHON) -m pytest -q tests

test: pytest signoff corners table pending

# once, outside CI: every bench at the crossings of the specification's ranges
# the table is written even when a row fails there, and the target then fails
crossings: $(PYTHON) netlists
	@status=0; \
	$(WITH_VENV) signoff run crossings/driver.toml --only spec || status=1; \
	python3 scripts/crossings_table.py crossings/driver.toml build/signoff/crossings/spec doc/crossings.md || status=1; \
	exit $$status

# The datasheet's plots and the model's THD sweeps are drawn from the last whole run of
# signoff/driver.toml, whose commit names them.
RUN_LABEL ?= signoff run of signoff/driver.toml on commit $(shell git rev-parse --short HEAD)

datasheet-plots: $(PYTHON)
	@[ -d build/signoff/driver/spec ] || { echo "no run of signoff/driver.toml in build/signoff/driver: run make signoff (or make) first"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py build/signoff/driver/spec "$(RUN_LABEL)" doc

# the spot checks run ngspice one at a time; numpy stays on one thread
sweeps: $(PYTHON)
	@[ -d build/signoff/driver/spec ] || { echo "no run of signoff/driver.toml in build/signoff/driver: run make signoff (or make) first"; exit 1; }
	OMP_NUM_THREADS=1 $(PYTHON) scripts/thd_sweeps.py build/signoff/driver/spec "$(RUN_LABEL)" doc
	OMP_NUM_THREADS=1 $(PYTHON) scripts/resistor_sweep.py build/signoff/driver/spec "$(RUN_LABEL)" doc

# the datasheet's table of rows, from the last whole runs of both configurations
datasheet-table: $(PYTHON)
	@for file in $(SIGNOFF_RUNS:table.md=values.csv); do \
		[ -f $$file ] || { echo "$$file is missing: run make signoff (or make) first"; exit 1; }; \
	done
	$(PYTHON) scripts/datasheet_table.py doc/datasheet.md "$(RUN_LABEL)" \
		signoff/driver.toml=build/signoff/driver/spec/values.csv signoff/core.toml=build/signoff/core/spec/values.csv

# every planted break of the measurement code must fail pytest
mutants: $(PYTHON)
	bash tests/mutants.sh $(PYTHON)

# once, outside CI: the THD bench's settings on a linear circuit
thd-floor: $(PYTHON)
	@mkdir -p build/thd_floor
	cp benches/thd_floor.sp build/thd_floor/
	cd build/thd_floor && ngspice -b thd_floor.sp > run.log 2>&1
	SIGNOFF_DIR=build/thd_floor $(PYTHON) -m lipzero.post thd

diagram: $(PYTHON)
	$(PYTHON) scripts/block_diagram.py doc/block_diagram.png

clean:
	rm -rf build

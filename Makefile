# fantail-bias: netlists, benches and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := fb_core fb_startup fb_cascode_bias fb_trim fb_tree fb_ptat
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= typ_1p20V_27C
RUN ?= build/signoff/fantail_bias

.PHONY: all netlist layout layout-png latchup function test check bench crossings op tables plots model-params clean

all: function

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

layout: $(LAYOUTS)

# Pictures of the drawn cells for doc/, committed; $(PYTHON_EXE) has the klayout module
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py doc $(LAYOUTS)

# Each script draws its cell and writes CELL.gds in the folder magic runs in
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $*, see build/layout/$*.magic.log"; exit 1; }

# A missed row still prints its table; a run that printed no figure fails
function: netlist layout
	-signoff sim signoff/fantail_bias.toml function --corner $(CORNER) > build/function.log 2>&1
	tclsh scripts/table.tcl build/function.log
	@grep '^row ' build/function.log || true

# One bench at one corner while designing: make bench BENCH=line CORNER=slow_1p08V_0C
bench: netlist layout
	signoff sim signoff/fantail_bias.toml $(BENCH) --corner $(CORNER)

# Outside CI: each block's shortest bench at the crossings of the corners
crossings: netlist layout
	tclsh scripts/crossings.tcl

# Each core device's current, gm/I and saturation margin at one corner
op: netlist
	signoff sim signoff/fantail_bias.toml op --corner $(CORNER) --schematic
	signoff sim signoff/fantail_bias.toml core_step --corner $(CORNER) --schematic

# The datasheet's and README's generated tables, from the runs left by make check
tables:
	tclsh scripts/tables.tcl build/signoff doc/datasheet.rst README.md

# The model's parameter files for integrators, from the run left by make check
model-params:
	tclsh scripts/model_params.tcl $(RUN) model/params

test:
	tclsh tests/all.tcl

# The latch-up rule LU.b on every part of N+Activ of each drawn cell: the
# kit's deck passes a device when any part of it is near a tie
LATCHUP := $(PYTHON_EXE) scripts/latchup.py $(LAYOUTS)
latchup: layout
	$(LATCHUP)

# Every run, then the list of what is not met or not built yet
check: test netlist layout
	@status=0; \
	echo "== latch-up tie distance of the drawn cells (LU.b, scripts/latchup.py)"; \
	$(LATCHUP) || status=1; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== not met or not built yet (signoff/pending)"; \
	sed '/^#/d;/^$$/d' signoff/pending || status=1; \
	exit $$status

# Datasheet curves from one signoff run into doc/, with matplotlib in its own venv because CI never draws plots
PLOTS_VENV := build/plots-venv

plots:
	@test -x $(PLOTS_VENV)/bin/python || python3 -m venv $(PLOTS_VENV)
	@$(PLOTS_VENV)/bin/python -c 'import matplotlib' 2>/dev/null || $(PLOTS_VENV)/bin/pip install --quiet matplotlib
	$(PLOTS_VENV)/bin/python scripts/plots.py $(RUN) doc

clean:
	rm -rf build

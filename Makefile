# toss-array: `make` builds the layout and netlists and signs them off; `make test` runs the tests
# and every signoff configuration (CI calls it).

CELLS_DEVICES := NM8_1X8 NM8_2X4 PM8_1X8 PM8_2X4
CELLS := $(CELLS_DEVICES)
CONFIGS := signoff/devices.toml

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# The tools that signoff and the netlister call; a missing one stops make with its name.
TOOLS := magic netgen xschem ngspice klayout signoff

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GENERATOR := spec/template.toml $(wildcard toss/*.py toss/*/*.py)

.PHONY: all layout signoff test pytest tools venv probes clean
all: signoff

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || \
	  { echo "toss: the tool '$$t' is not installed or not on PATH" >&2; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -f "$(XSCHEMRC)" || \
	  { echo "toss: PDK_ROOT does not hold sky130A (no $(XSCHEMRC))" >&2; exit 1; }

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q $$($(PYTHON) -c "import tomllib; \
	  print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

layout: tools $(GDS) $(NETLISTS)

build/gds/%.gds: $(GENERATOR) | $(VENV)/.installed
	$(PY) -m toss.build $* $@

# xschem needs $HOME/.xschem (CI runs with an empty HOME) and, when several run at once, undo in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set undo_type memory' -o $(dir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "toss: xschem wrote no .subckt $* in $@" >&2; rm -f $@; exit 1; }

signoff: layout
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pytest: layout
	$(PY) -m pytest -q

test: pytest signoff

# The review-case probes (schematic level, outside CI): make probes RUN=2026-12-19
probes: tools
	$(PYTHON) benches/probes/run_probes.py --run $(RUN)

clean:
	rm -rf build

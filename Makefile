# ==============================================================================
# Makefile
# Layout, netlists, tests and sign-off of toss-array
# ==============================================================================

CELLS_DEVICES := NM8_1X8 NM8_2X4 PM8_1X8 PM8_2X4 NPAIR_ABBA PPAIR_ABBA
CELLS_TOSS    := TAPCAP TIE EVDRV_X2 OBUF_X2 PUFCC_X1 PUFSA_X1
TILES_TOSS    := TILE_PUFCC TILE_PUFSA
CELLS         := $(CELLS_DEVICES) $(CELLS_TOSS) $(TILES_TOSS)
CONFIGS       := signoff/devices.toml signoff/toss.toml

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
TOOLS    := magic netgen xschem ngspice klayout signoff

GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
LEFS      := $(CELLS_TOSS:%=build/lef/%.lef)

# generator sources of each kind of cell, so that a change remakes only the cells it draws
COMMON    := spec/template.toml toss/__init__.py toss/template.py toss/build.py toss/cells/__init__.py \
             $(wildcard toss/tech/*.py toss/devices/*.py toss/export/*.py)
FRAME     := $(COMMON) toss/cells/frame.py toss/cells/rows.py
CORNERS   := tt_025C_1v80 ss_100C_1v60
LIBS      := $(CORNERS:%=build/lib/toss__%.lib)
EXTRACTED := $(CELLS_TOSS:%=build/extracted/%.spice)
MODELS    := EVDRV_X2 OBUF_X2 PUFCC_X1 PUFSA_X1

# A recipe that fails leaves no target behind, so that a netlist that xschem refused is never
# taken up by a later lvs.
.DELETE_ON_ERROR:

.PHONY: all layout lib views block signoff signed test pytest tools venv probes probes-dr20 probes-sa clean
all: signoff

# ---- Tools and Python ---------------------------------------------------------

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

# ---- Layout and schematic netlists --------------------------------------------

layout: tools $(GDS) $(NETLISTS) $(LEFS)

$(CELLS_DEVICES:%=build/gds/%.gds): $(COMMON) toss/cells/proofs.py
build/gds/TAPCAP.gds build/gds/TIE.gds build/gds/EVDRV_X2.gds build/gds/OBUF_X2.gds: $(FRAME) toss/cells/support.py
build/gds/PUFCC_X1.gds: $(FRAME) toss/cells/latch.py toss/cells/pufcc.py
build/gds/PUFSA_X1.gds: $(FRAME) toss/cells/latch.py toss/cells/pufsa.py
build/gds/TILE_PUFCC.gds: $(FRAME) toss/cells/support.py toss/cells/latch.py toss/cells/pufcc.py $(wildcard toss/tiles/*.py)
build/gds/TILE_PUFSA.gds: $(FRAME) toss/cells/support.py toss/cells/latch.py toss/cells/pufsa.py $(wildcard toss/tiles/*.py)

build/gds/%.gds: | $(VENV)/.installed
	$(PY) -m toss.build $* $@

build/lef/%.lef: build/gds/%.gds toss/views/lef.py toss/cells/rows.py
	$(PY) -m toss.views.lef $* $< $@

# ---- Liberty and Verilog models ----------------------------------------------

# The netlists of signoff extract, which signoff's arcs check simulates too.
$(EXTRACTED) &: $(GDS) $(NETLISTS)
	signoff extract signoff/toss.toml $(CELLS_TOSS)

# TILE_PUFSA for tests/test_pufsa_hold.py; its logs go apart, so that a report of signoff run stays.
build/extracted/TILE_PUFSA.spice: build/gds/TILE_PUFSA.gds build/netlist/TILE_PUFSA.spice
	signoff extract signoff/toss.toml TILE_PUFSA --out build/extract/TILE_PUFSA

lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(wildcard toss/char/*.py) signoff/toss.limits.toml $(CELLS_TOSS:%=lef/%.lef) | $(VENV)/.installed
	$(PY) -m toss.char --jobs $$(nproc)

# The committed views, rewritten from the build; signoff's rebuilt check holds LEF and Liberty equal.
views: layout lib
	@mkdir -p lef lib
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(MODELS:%=build/verilog/%.v) verilog/

# xschem fails without $HOME/.xschem (CI runs with an empty HOME) and, when several start at once,
# without undo in memory. The kit's xschemrc opens a TCP listener for bespice, so the port is
# cleared: the project runs no server.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' -o $(dir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "toss: xschem wrote no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# ---- Routed block -------------------------------------------------------------

# ORFS on the committed LEF and Liberty and the built GDS; signoff's routed check reads the
# result, and its lvs the schematic netlists of make layout.
block: layout
	$(MAKE) -C flow

# ---- Sign-off and tests -------------------------------------------------------

signoff: layout lib block
	@for c in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$c; rc=$$?; \
	  echo "toss: signoff run $$c took $$(( $$(date +%s) - start )) s wall"; \
	  [ $$rc -eq 0 ] || exit 1; done

pytest: layout lib build/extracted/TILE_PUFSA.spice
	$(PY) -m pytest -q -m "not after_signoff"

# Tests that read the report of signoff run.
signed: signoff
	$(PY) -m pytest -q -m after_signoff

test: pytest signoff signed

# ---- Review-case probes, outside CI -------------------------------------------

probes: tools
	$(PYTHON) benches/probes/run_probes.py --run $(RUN)

probes-dr20: tools build/netlist/OBUF_X2.spice
	$(PYTHON) benches/probes/run_probes.py --run $(RUN) --case dr20

probes-sa: tools
	$(PYTHON) benches/probes/run_probes.py --run $(RUN) --case sa

clean:
	rm -rf build

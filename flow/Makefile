# ==============================================================================
# Makefile
# Place and route of the block with ORFS
# ==============================================================================

PROJECT   := $(abspath $(CURDIR)/..)
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc 2>/dev/null || echo 2)
PYTHON    ?= $(or $(PYTHON_EXE),python3)

CELLS   := TAPCAP TIE EVDRV_X2 OBUF_X2 PUFCC_X1 PUFSA_X1
GDS     := $(CELLS:%=$(PROJECT)/build/gds/%.gds)
LEFS    := $(CELLS:%=$(PROJECT)/lef/%.lef)
LIB     := $(PROJECT)/lib/toss__tt_025C_1v80.lib
SOURCES := config.mk constraint.sdc toss_block.v tapcell.tcl pairs.tcl hold.tcl release.tcl

WORK    := $(PROJECT)/build/block
RESULTS := $(WORK)/results/sky130hd/toss_block/base
ODB     := $(WORK)/6_final.odb
FINAL   := $(ODB) $(WORK)/6_final.gds

ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(WORK) \
         FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES)

.PHONY: all figures picture clean FORCE
all: $(FINAL)

# ---- Views --------------------------------------------------------------------

# The project's own rules decide whether a GDS is out of date.
$(GDS) &: FORCE
	$(MAKE) -C $(PROJECT) $(GDS:$(PROJECT)/%=%)

$(LIB):
	@echo "toss: $(LIB) is not characterised yet" >&2; exit 1

# ---- Flow ---------------------------------------------------------------------

# ORFS tracks neither its configuration nor the hook scripts, so every run starts from an empty
# work folder.
$(FINAL) &: $(GDS) $(LEFS) $(LIB) $(SOURCES)
	@test -f $(FLOW_HOME)/Makefile || { echo "toss: FLOW_HOME does not hold ORFS" >&2; exit 1; }
	rm -rf $(WORK)
	$(ORFS)
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(WORK)/

# ---- Figures and picture ------------------------------------------------------

figures: $(ODB)
	openroad -exit -no_init -no_splash figures.tcl

picture: $(FINAL)
	$(PYTHON) picture.py $(WORK)/6_final.gds $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $(PROJECT)/reports/block.png

clean:
	rm -rf $(WORK)

# ==============================================================================
# config.mk
# ORFS configuration of the routed block
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = toss_block
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/toss_block.v
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ---- Views of the library -----------------------------------------------------

export TOSS_CELLS      = TAPCAP TIE EVDRV_X2 OBUF_X2 PUFCC_X1 PUFSA_X1
export ADDITIONAL_LEFS = $(TOSS_CELLS:%=$(PROJECT_DIR)/lef/%.lef)
export ADDITIONAL_GDS  = $(TOSS_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/toss__tt_025C_1v80.lib

# EVDRV_X2 and OBUF_X2 are buffers to the resizer, which removed EVDRV_X2 at the eq port. The
# library's instances are therefore held dont_touch, and its cells are never chosen for repair
# or CTS. Global connections skip a dont_touch instance, so the hold is lifted while the PDN
# step connects VPWR and VGND.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/hold.tcl
export PRE_PDN_TCL       = $(FLOW_DIR)/release.tcl
export POST_PDN_TCL      = $(FLOW_DIR)/hold.tcl
export DONT_USE_CELLS   += $(TOSS_CELLS)

# ---- Floorplan and taps -------------------------------------------------------

# The platform's grid needs a core about 29 um tall for its met5 straps.
export DIE_AREA  = 0 0 40 40
export CORE_AREA = 2.76 2.72 37.26 35.36

# Any block that holds these cells takes TAPCAP as its tap, never the kit's tapvpwrvgnd_1, whose
# implants leave a 0.19 um neck beside our cells on a row with no row beyond. The platform's
# config.mk sets TAP_CELL_NAME with a plain = after this file is read, and its tapcell.tcl places
# no end caps, so TAPCAP is forced here and serves as both.
override export TAP_CELL_NAME = TAPCAP
export TAPCELL_TCL            = $(FLOW_DIR)/tapcell.tcl
export POST_TAPCELL_TCL       = $(FLOW_DIR)/pairs.tcl

# ---- Route --------------------------------------------------------------------

export OR_SEED = 7

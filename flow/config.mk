# Counter flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BALPIX_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BALPIX_ROOT)/rtl/counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners, with the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# No timing repair after the tree. With both corners in one session, a ripple
# stage's clock at the fast corner takes the slow corner's latency up to its
# divider, so the repair sees hold misses of up to 1 ns that neither corner
# has alone and adds ten delay cells. The bench times each corner by itself.
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Small die. The stock grid's TopMetal1 straps need a core wider than about
# 54 um, and its ring takes 16.5 um outside the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# The ports are wires inside the pixel, not chip pins, so they get no
# buffers. The routed block then keeps the 15 cells that the idle-current
# budget counts.
export DONT_BUFFER_PORTS = 1

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clk reaches only the two clock gates. A tree there would add buffers that
# keep toggling after the trip, so the tree builder is pointed at the gated
# clock alone, which has a single sink and gets no buffer.
export CTS_ARGS = -clk_nets gated_clk

export OR_SEED = 1

# OpenROAD platform of the clatchet library on IHP SG13G2
export PROCESS = ihp-sg13g2

# technology, cells and views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/clatchet.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/clatchet_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/clatchet_slow_1p08V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/clatchet_*.gds))

# cells of the flow's own steps
export TIEHI_CELL_AND_PORT = clatchet_tiehi H
export TIELO_CELL_AND_PORT = clatchet_tielo L
export MIN_BUF_CELL_AND_PORTS = clatchet_buf_x2 A Y
export ABC_DRIVER_CELL = clatchet_buf_x2
export ABC_LOAD_IN_FF = 6.0
export DONT_USE_CELLS = clatchet_tap clatchet_fill_x1 clatchet_fill_x4 clatchet_fill_x16

# floorplan
export PLACE_SITE = clatchet_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# placement and routing
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# KLayout, fill and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# power nets
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

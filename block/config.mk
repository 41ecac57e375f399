# The clatchet Release 1 block
export DESIGN_NAME = clatchet_micropipeline
export DESIGN_NICKNAME = micropipeline
export PLATFORM = ihp-sg13g2

export CLATCHET_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export PLATFORM_DIR = $(CLATCHET_ROOT)/build/platform

# structural netlist, no synthesis
export SYNTH_NETLIST_FILES = $(CLATCHET_ROOT)/block/micropipeline.v
export SDC_FILE = $(CLATCHET_ROOT)/block/micropipeline.sdc

# flow-placed cells
export TAP_CELL_NAME = clatchet_tap
export FILL_CELLS = clatchet_fill_x16 clatchet_fill_x4 clatchet_fill_x1

# ten rows of 108 sites, on the site and track grid
export DIE_AREA = 0 0 61.44 60.48
export CORE_AREA = 4.8 5.04 56.64 55.44

# keep the netlist as written
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1

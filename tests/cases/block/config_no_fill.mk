# Flow settings of a test block without its fills
export DESIGN_NAME = clatchet_pipeline
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(DESIGN_HOME)/block/micropipeline.v

export TAP_CELL_NAME = clatchet_tap

export PLACE_DENSITY = 0.60

# Flow settings of a test block
export DESIGN_NAME = clatchet_pipeline
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(DESIGN_HOME)/block/micropipeline.v

export TAP_CELL_NAME = clatchet_tap
# widest first, so that the narrow fills close the gaps
export FILL_CELLS = clatchet_fill_x16 \
                    clatchet_fill_x4 clatchet_fill_x1

export PLACE_DENSITY = 0.60

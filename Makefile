# clatchet views and sign-off

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
SIGNOFF ?= signoff
CELLS = clatchet_inv_x1 clatchet_tap clatchet_fill_x1 clatchet_fill_x4 clatchet_fill_x16

.PHONY: all gds lef extract lib verilog block signoff test pytest views narrow clean

all: gds lef verilog extract

gds:
	$(PYTHON) -m clatchet.build gds --out build/gds

lef:
	$(PYTHON) -m clatchet.build lef --out build/lef

verilog:
	$(PYTHON) -m clatchet.build verilog --out build/verilog

extract: gds
	$(SIGNOFF) extract signoff/clatchet.toml $(CELLS)

# copy the views just built over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# one cell at another width, for the least-area proof
narrow:
	$(PYTHON) -m clatchet.build gds --out build/gds --cell $(CELL) --sites $(SITES)

lib:
	@echo "lib: the characteriser is not built yet (signoff/pending, plan:view:liberty)"

block:
	@echo "block: the routed block is not built yet (signoff/pending, plan:block:micropipeline)"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/clatchet.toml

test: pytest signoff
	@echo "open items:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build

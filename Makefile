# arrayslicecheck: every view of every cell, then the tests and sign-off

CELLS := cml_bias_1 cml_buf_1 cml_bufef_1 cml_latch_1 cml_fill_4 cml_fill_5 cml_fill_6 cml_fill_7 cml_fill_8 cml_fill_16
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
SLICEGEN := target/release/slicegen
CHARLIB := target/release/charlib
CHARLIB_JOBS ?= $(shell nproc)
PYTHON ?= /usr/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

# wall time of each step, for the CI budget
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "== step $@: $$(( $$(date +%s) - start )) s"; exit $$status

BLOCK := cml_register
FLOW_HOME ?= /opt/orfs/flow
BLOCK_THREADS ?= 2
BLOCK_LIBERTY := lib/cml_tt.lib

.PHONY: all generator devices currents cells extract rowload lib views block test check clean

all: cells extract lib block

generator:
	$(call TIMED,cargo build --release --locked -p slicegen -p charlib)

# slicegen reads the schematics and names each device variant
build/devices/stamp: flow/devices.py flow/slicegen.py $(SCHEMATICS) $(SLICEGEN)
	mkdir -p build/devices
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r flow/devices.py -rd out=build/devices -rd schematics="$(SCHEMATICS)" -rd slicegen=$(SLICEGEN)
	touch $@

devices: generator
	$(call TIMED,$(MAKE) --no-print-directory build/devices/stamp)

# a cell is drawn only from recipes whose net currents agree with a fresh run
currents: generator
	$(call TIMED,$(PYTHON) flow/net_currents.py --check)

# GDS goes to build/gds and LEF to build/lef; `make views` copies the LEF over the committed ones
cells: generator devices currents
	$(call TIMED,mkdir -p build/gds build/lef && for cell in $(CELLS); do $(SLICEGEN) cell $$cell --lef build/lef || exit 1; done && mkdir -p build/site && $(SLICEGEN) site --out build/site/cml_site.lef)

extract: cells
	$(call TIMED,signoff extract signoff/cml.toml)

# VB impedance of benches/row_load.spice against a row of extracted cells, at tt and slow
rowload: extract
	$(call TIMED,$(PYTHON) flow/row_load_match.py)

# Liberty at both corners from the extracted netlists, and the cells' Verilog timing from the typical one
lib: extract
	$(call TIMED,mkdir -p build/lib && for corner in tt slow; do $(CHARLIB) characterise --corner $$corner --jobs $(CHARLIB_JOBS) --out build/lib/cml_$$corner.lib || exit 1; done \
	  && $(CHARLIB) verilog --lib build/lib/cml_tt.lib --name lib/cml_tt.lib --out build/verilog)

# the routed block: netlist from its list, place and route, timing at tt, the VB and grid checks, GDS with our cells merged in,
# then TM2.bR on the GDS, which the kit's deck does not see between two wide stripes
block: cells
	$(call TIMED,rm -rf build/block && mkdir -p build/block && $(PYTHON) flow/block_netlist.py blocks/$(BLOCK)/block.toml --out build/block \
	  && BLOCK_ROWS=build/block/$(BLOCK).rows.tcl BLOCK_NETLIST=build/block/$(BLOCK).v BLOCK_OUT=build/block FLOW_HOME=$(FLOW_HOME) \
	     BLOCK_LIBERTY=$(BLOCK_LIBERTY) \
	     openroad -exit -no_init -threads $(BLOCK_THREADS) flow/block.tcl > build/block/openroad.log 2>&1 \
	  || { tail -20 build/block/openroad.log; exit 1; }; \
	  grep '^block:' build/block/openroad.log \
	  && $(PYTHON) flow/vb_check.py --def build/block/$(BLOCK).def --lef cells/cml_site.lef $(foreach cell,$(CELLS),--lef cells/$(cell)/$(cell).lef) \
	     $(foreach cell,$(CELLS),--schematic cells/$(cell)/$(cell).spice) \
	  && $(PYTHON) flow/grid_check.py --def build/block/$(BLOCK).def \
	  && $(PYTHON) flow/stream_block.py --def build/block/$(BLOCK).def --top $(BLOCK) --out build/block/$(BLOCK).gds \
	     --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef --lef cells/cml_site.lef \
	     $(foreach cell,$(CELLS),--lef cells/$(cell)/$(cell).lef --gds build/gds/$(cell).gds) \
	  && $(PYTHON) flow/tm2_space.py build/block/$(BLOCK).gds)

views: cells lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef && cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp build/site/cml_site.lef cells/cml_site.lef
	mkdir -p lib && cp build/lib/cml_tt.lib build/lib/cml_slow.lib lib/

test: cells extract rowload
	$(call TIMED,cargo test --release --locked && $(PYTHON) -m unittest discover -s tests -p "test_*.py")

check: cells lib block test
	$(call TIMED,(signoff run signoff/cml.toml; result=$$?; echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .; exit $$result))

clean:
	rm -rf build target

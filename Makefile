# arrayslicecheck: every view of every cell, then the tests and sign-off

CELLS := cml_bias_1 cml_buf_1 cml_bufef_1 cml_latch_1
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
SLICEGEN := target/release/slicegen
PYTHON ?= /usr/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

# wall time of each step, for the CI budget
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "== step $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all generator devices currents cells extract views test check clean

all: cells extract

generator:
	$(call TIMED,cargo build --release --locked -p slicegen)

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

views: cells
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/site/cml_site.lef cells/cml_site.lef

test: cells
	$(call TIMED,cargo test --release --locked && $(PYTHON) -m unittest discover -s tests -p "test_*.py")

check: cells test
	$(call TIMED,(signoff run signoff/cml.toml; result=$$?; echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .; exit $$result))

clean:
	rm -rf build target

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
CODE ?= 32
SEEDS ?= 30
TEMPS ?= -40 27 85
PYTHON ?= python3
BUILD := build/make
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := thevix_comparator thevix_latch thevix_core
CELLS ?=
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all test rtl osc trim drift faultscan bist signoff signoff-tt layout extract layout-plot datasheet clean

BENCHES := search trim drift supply startup loop bist failsafe faultscan reach_up reach_down
JOBS ?= $(shell nproc)

all: rtl test

test:
	$(PYTHON) -m pytest -q tests

rtl: build/rtl/thevix_trim.vvp

build/rtl/thevix_trim.vvp: rtl/thevix_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

osc:
	$(PYTHON) benches/osc.py --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --code $(CODE) \
	  --out $(BUILD)/osc_$(CORNER)_$(TEMP)C_$(VDD)V

trim:
	$(PYTHON) benches/trim.py --process $(CORNER) --out $(BUILD)/trim_$(CORNER)

drift:
	$(PYTHON) benches/drift.py --process $(CORNER) --temp $(TEMP) --vdd $(VDD) \
	  --out $(BUILD)/drift_$(CORNER)_$(TEMP)C_$(VDD)V

faultscan:
	$(PYTHON) benches/faultscan.py --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --extras \
	  --out $(BUILD)/faultscan_$(CORNER)

bist:
	$(PYTHON) -m thevix.plain benches/bist.sp --process $(CORNER) --temps $(TEMPS) --vdd $(VDD) \
	  --seeds $(SEEDS) --flag flag --out $(BUILD)/bist_$(CORNER)

signoff: rtl layout
	signoff run signoff/core.toml
	signoff run signoff/thevix.toml

# one call for every bench, so that a missed row in one bench does not stop the others; the exit status is signoff's
signoff-tt: rtl layout
	signoff sim signoff/thevix.toml $(BENCHES) --corner tt -j $(JOBS)

# layout of the core's cells under build/layout, drawn by Magic with the kit's device generators
# one Magic session for each GDS: Magic 8.3 drops the RPM layer of a res_high_po cell that it writes a second time
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && for cell in $(or $(CELLS),$(DRAWN)); do CELLS=$$cell $(MAGIC) ../../layout/build.tcl </dev/null || exit 1; done
	for cell in $(or $(CELLS),$(DRAWN)); do test -s build/layout/$$cell.gds || exit 1; done

extract: layout
	cd build/layout && CELL=thevix_core $(MAGIC) ../../layout/extract.tcl </dev/null
	test -s build/layout/thevix_core.spice

# the committed picture of the drawn core, from the GDS that make layout built
layout-plot:
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/thevix_core.gds doc/thevix_core_layout.png

datasheet:
	@echo "make $@: not built yet; the datasheet is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build spec

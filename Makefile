CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
CODE ?= 32
SEEDS ?= 30
TEMPS ?= -40 27 85
PYTHON ?= python3
BUILD := build/make

.PHONY: all test rtl osc trim drift faultscan bist signoff signoff-tt layout extract datasheet clean

BENCHES := search trim drift supply startup loop bist failsafe faultscan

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
	$(PYTHON) benches/faultscan.py --process $(CORNER) --temp $(TEMP) --vdd $(VDD) \
	  --out $(BUILD)/faultscan_$(CORNER)

bist:
	$(PYTHON) -m thevix.plain benches/bist.sp --process $(CORNER) --temps $(TEMPS) --vdd $(VDD) \
	  --seeds $(SEEDS) --flag flag --out $(BUILD)/bist_$(CORNER)

signoff: rtl
	signoff run signoff/thevix.toml

signoff-tt: rtl
	set -e; for bench in $(BENCHES); do signoff sim signoff/thevix.toml $$bench --corner tt; done

layout extract datasheet:
	@echo "make $@: not built yet; the drawn core, its extraction and the datasheet are listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build spec

CORNER ?= tt
CONFIG := signoff/snapspread.toml
PYTHON ?= python3

.PHONY: all build test signoff loop fit bench logic bands thresholds ssc budget tables layout clean

all: build

build: build/va/vco_behav.osdi build/behav/behav_div.vvp build/layout/div4.gds

# the drawn divide-by-four, from its script and the sizes in its schematic
build/layout/div4.gds: layout/div4.py cells/div4.sp
	mkdir -p $(@D)
	$(PYTHON) layout/div4.py cells/div4.sp $@

build/va/%.osdi: va/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

build/behav/behav_div.vvp: benches/behav_div.sv rtl/mash.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

fit: build
	LOOP_STAGE=fit signoff sim $(CONFIG) loop --corner $(CORNER)

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

bands:
	$(PYTHON) model/bands.py --simulate

thresholds:
	$(PYTHON) model/thresholds.py --simulate

ssc:
	$(PYTHON) doc/ssc.py --out doc/ssc_tt.png

budget: build
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) doc/budget.py build/signoff/snapspread.sim.model/spec/model/tt

layout: build
	signoff run signoff/div4.toml --only drc,lvs,pex
	signoff extract signoff/div4.toml div4
	$$PYTHON_EXE layout/plot.py build/layout/div4.gds doc/div4_layout.png
	signoff sim signoff/div4.toml div4 --corner ss

tables:
	$(PYTHON) model/gmid.py --out model/tables

clean:
	rm -rf build

CORNER ?= tt
CONFIG := signoff/snapspread.toml
PYTHON ?= python3

.PHONY: all build test signoff loop fit bench logic bands ssc budget tables clean

all: build

build: build/va/vco_behav.osdi build/behav/behav_div.vvp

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

ssc:
	$(PYTHON) doc/ssc.py --out doc/ssc_tt.png

budget: build
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) doc/budget.py build/signoff/snapspread.sim.model/spec/model/tt

tables:
	$(PYTHON) model/gmid.py --out model/tables

clean:
	rm -rf build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kabru_gm kabru_bias kabru_ring kabru_restorer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist layout setup test check clean mismatch passives records trim bow

all: netlist cosim layout

netlist: $(NETLISTS)

layout: layout-ring layout-bias

# xschem exits 0 on some failures, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

setup:
	python3 -m pip install -q -r requirements.txt

test:
	python3 -m pytest -q tests

check: setup all test

include mk/decoder.mk
include mk/layout.mk
include mk/flow.mk

# records made by hand, never in CI
mismatch: all
	signoff sim benches/dev/mismatch.toml tuning quantizer --corner tt -j 6 --out build/mismatch

passives: all
	signoff sim benches/dev/passives.toml bleed phase tuning supply --corner ff_rc_high,ss_rc_low -j 6 --out build/passives

# the trim search at the five corners, and trim/codes.spice written from it
trim: all
	signoff sim benches/dev/trim.toml trim --corner tt,ss_cold,ff_hot,ff_hot_1v62,ss_cold_1v98 -j 5 --out build/trim_search
	python3 -m kabru.trim write build/trim_search

# the tuning bow split block by block (transconductor, bias, ring on its rail, rail) at the
# five corners
bow: all
	signoff sim benches/dev/bow.toml bow --corner tt,ss_cold,ff_hot,ff_hot_1v62,ss_cold_1v98 -j 5 --out build/bow

# SNDR against amplitude, -40 to 0 dBFS, and the SNDR budget, from the model's
# parameters at tt and ss_cold
records: all
	signoff sim signoff/kabru.toml model --corner tt,ss_cold -j 2 --out build/records
	python3 -m kabru.model sweep build/records/spec/model/tt
	python3 -m kabru.model sweep build/records/spec/model/ss_cold
	python3 -m kabru.model budget build/records/spec/model/tt
	python3 -m kabru.model budget build/records/spec/model/ss_cold

clean:
	rm -rf build

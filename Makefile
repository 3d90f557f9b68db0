XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kabru_gm kabru_bias kabru_ring kabru_restorer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist setup test check clean

all: netlist cosim

netlist: $(NETLISTS)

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

clean:
	rm -rf build

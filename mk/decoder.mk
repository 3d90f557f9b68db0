COSIM_LIBRARY := build/cosim/kabru_decoder_cosim.so
DECODER_SOURCES := rtl/kabru_decoder_cosim.sv rtl/kabru_decoder.sv

.PHONY: cosim rtl-lint

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first argument ending in .v and exits 0
# on failure, so the wrapper is linked under a .v name and the library is checked
$(COSIM_LIBRARY): $(DECODER_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/kabru_decoder_cosim.sv build/cosim/kabru_decoder_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module kabru_decoder_cosim \
		kabru_decoder_cosim.v ../../rtl/kabru_decoder.sv
	@test -f $@ || { echo "vlnggen made no $@"; exit 1; }

rtl-lint:
	verilator --lint-only -Wall rtl/kabru_decoder.sv
	verilator --lint-only -Wall --top-module kabru_decoder_cosim $(DECODER_SOURCES)
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/kabru_decoder.sv; synth -top kabru_decoder; check -assert'

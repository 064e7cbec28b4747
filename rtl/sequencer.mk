# ------------------------------------------------------------------------------
# sequencer.mk    Verilator library of the sequencer for d_cosim
# ------------------------------------------------------------------------------

# vlnggen names its output after a .v source, so the .sv build comes out as
# '.so' and is renamed.
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

build/sequencer_vector.so: rtl/sequencer_vector.sv rtl/sequencer.sv
	rm -rf build/vl && mkdir -p build/vl
	cd build/vl && ngspice -b $(abspath $(VLNGGEN)) -- $(abspath $^) > vl.log 2>&1
	mv build/vl/.so $@

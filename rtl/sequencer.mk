# ------------------------------------------------------------------------------
# sequencer.mk    Verilator library of the sequencer for d_cosim
# ------------------------------------------------------------------------------

# vlnggen names its output after a .v source, so the .sv build comes out as
# '.so' and is renamed.
VLNGGEN        ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
VLNGGEN_SOURCE := $(dir $(VLNGGEN))src

# The installed d_cosim shim tests each port bit with (1 << i), which drops
# every bit above 31, and the output vector has 33. The build therefore
# compiles a copy with 64-bit shifts, which vlnggen finds first on the
# source path set in its own folder.
build/sequencer_vector.so: rtl/sequencer_vector.sv rtl/sequencer.sv rtl/sequencer.mk
	rm -rf build/vl && mkdir -p build/vl
	cp -r $(VLNGGEN_SOURCE) build/vl/src
	sed -i 's/(1 << /(1ULL << /g' build/vl/src/verilator_shim.cpp
	grep -q '(1ULL << ' build/vl/src/verilator_shim.cpp
	! grep -q '(1 << ' build/vl/src/verilator_shim.cpp
	echo "setcs sourcepath = ( $(abspath build/vl) \$$sourcepath )" > build/vl/.spiceinit
	cd build/vl && ngspice -b $(abspath $(VLNGGEN)) -- $(abspath $(filter %.sv,$^)) > vl.log 2>&1
	mv build/vl/.so $@

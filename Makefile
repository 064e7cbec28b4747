# ------------------------------------------------------------------------------
# Makefile    build, read and test the sensor channel
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/tempsense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

# A recipe that pipes a run through tee fails when the run fails
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Transparent huge pages for the simulators' heaps, where the kernel gives them
# on request: a read's device data spans more pages than the processor's
# address cache holds (design note "CPU time of a channel read")
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all read v0 model-parameters plots mismatch crossings logic test unit signoff pending clean

all: read

include rtl/sequencer.mk
include layout/layout.mk
include flow/flow.mk
include characterisation/characterisation.mk

# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

# one read each at -40, 27 and 85 C on the typical corner, side by side,
# beside the model's reads
read: build/sequencer_vector.so layout
	mkdir -p build
	$(PYTHON) benches/read.py | tee build/read.log

# readout constants from the npn and bandgap benches at typical
V0_RUNS := build/signoff/tempsense.sim
v0:
	$(SIGNOFF) sim $(CONFIG) npn --corner tt --samples 0 -j 1
	$(SIGNOFF) sim $(CONFIG) bandgap_trim --corner tt --samples 0 -j 1
	$(PYTHON) benches/v0.py $(V0_RUNS).npn/spec/npn/tt/npn_sweep.txt $(V0_RUNS).bandgap_trim/spec/bandgap_trim/tt

# model parameters of the typical corner for the sequencer testbench
MODEL_RUN := build/signoff/tempsense.sim.model/spec/model/tt
model-parameters: build/sequencer_vector.so layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1
	cp $(MODEL_RUN)/tempsense_parameters.svh model/tempsense_parameters.svh

# datasheet curves from the last sign-off run and mismatch log
PLOT_LABEL ?= sign-off run in build/
plots:
	$(PYTHON) doc/plots.py --run build/signoff/tempsense/spec --label "$(PLOT_LABEL)" \
	  --mismatch build/mismatch.log --mismatch-label "$(PLOT_LABEL)"

# array alone under 30 mismatch samples, then the channel under four of them
# beside its nominal runs; at most two samples of each channel bench at a time,
# since a nine-read trim run peaks at 3.6 GB
mismatch: build/sequencer_vector.so layout
	mkdir -p build
	$(PYTHON) mismatch/mismatch.py -j $$(( $(JOBS) > 5 ? 2 : 1 )) | tee build/mismatch.log

# block benches at the crossings of process, supply, temperature and passives
crossings: build/sequencer_vector.so layout
	bash crossings/run.sh | tee build/crossings.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The pending list is printed whatever the verdict, and the verdict is kept.
test: unit layout
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: build/sequencer_vector.so
	$(PYTHON) -m pytest -q tests

signoff: build/sequencer_vector.so layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

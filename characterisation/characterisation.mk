# ------------------------------------------------------------------------------
# characterisation.mk    block characterisation runs outside CI
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
PYTHON  ?= python3

CHARACTERISATION_CONFIG  := characterisation/characterisation.toml
CHARACTERISATION_OUT     := build/characterisation
CHARACTERISATION_BENCHES := amplifier_gain integrator_settling unit_current vcm_source plate_ramp
CHARACTERISATION_CORNERS := tt slow_cold fast_hot
CHARACTERISATION_AT      := tt,slow_cold,fast_hot
CHARACTERISATION_SIM      = $(SIGNOFF) sim $(CHARACTERISATION_CONFIG)

.PHONY: characterisation

# Every run goes ahead whatever the one before it gave, and the table marks a
# missing figure as failed. Three simulations at a time at most.
# The npn bench ignores vdd, so signoff takes it one corner at a time.
characterisation:
	@rm -rf $(CHARACTERISATION_OUT); mkdir -p $(CHARACTERISATION_OUT); status=0; \
	$(CHARACTERISATION_SIM) $(CHARACTERISATION_BENCHES) --corner $(CHARACTERISATION_AT) \
	  --samples 0 -j 3 --out $(CHARACTERISATION_OUT)/corners || status=1; \
	$(CHARACTERISATION_SIM) amplifier_offset --samples 8 -j 3 --out $(CHARACTERISATION_OUT)/offset || status=1; \
	for corner in $(CHARACTERISATION_CORNERS); do \
	  $(CHARACTERISATION_SIM) npn --corner $$corner --samples 0 --at ilow=0.5u --at ihigh=8.5u \
	    --out $(CHARACTERISATION_OUT)/npn_quarter_$$corner || status=1; \
	  $(CHARACTERISATION_SIM) npn --corner $$corner --samples 0 --at ilow=2u --at ihigh=34u \
	    --out $(CHARACTERISATION_OUT)/npn_nominal_$$corner || status=1; \
	  $(CHARACTERISATION_SIM) npn --corner $$corner --samples 0 --at ilow=8u --at ihigh=136u \
	    --out $(CHARACTERISATION_OUT)/npn_four_$$corner || status=1; \
	done; \
	$(PYTHON) characterisation/characterisation_table.py $(CHARACTERISATION_OUT) > $(CHARACTERISATION_OUT)/table.md || status=1; \
	cat $(CHARACTERISATION_OUT)/table.md; \
	exit $$status

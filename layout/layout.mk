# ------------------------------------------------------------------------------
# layout.mk    drawn blocks from their KLayout scripts
# ------------------------------------------------------------------------------

KLAYOUT       ?= klayout
SIGNOFF       ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS       += build/gds/npn_pair.gds
LAYOUTS       += build/gds/array.gds
LAYOUTS       += build/gds/sc_network.gds
LAYOUTS       += build/gds/amplifier.gds

export PDK_ROOT ?= /opt/pdk

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: $(LAYOUTS) build/extracted/npn_pair_active.spice build/extracted/array_active.spice \
        build/extracted/sc_network_active.spice build/extracted/amplifier_active.spice

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -zz -r $<

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $*

# The channel simulates the extracted pair without its 16 shorted dummies: a
# dummy with every terminal on vss leaves the npn13G2 model's inner nodes
# singular, and the loop benches' operating points fail on it.
build/extracted/npn_pair_active.spice: build/gds/npn_pair.gds layout/active_devices.py
	$(SIGNOFF) extract signoff/npn_pair.toml npn_pair
	python3 layout/active_devices.py build/extracted/npn_pair.spice $@

# The channel simulates the extracted array without its 23 shorted dummy
# units, which carry no current and took 7 % of a read's device evaluations.
build/extracted/array_active.spice: build/gds/array.gds layout/active_devices.py
	$(SIGNOFF) extract signoff/array.toml array
	python3 layout/active_devices.py build/extracted/array.spice $@ --model sg13_hv_pmos

# The ring and spare dummies of the network, 61 units with both plates on vss,
# are dropped the same way.
build/extracted/sc_network_active.spice: build/gds/sc_network.gds layout/active_devices.py
	$(SIGNOFF) extract signoff/sc_network.toml sc_network
	python3 layout/active_devices.py build/extracted/sc_network.spice $@ --model cap_cmim --terminals 2

# The amplifier has one dummy, the mirror of the bias diode with every terminal
# on vdd, and it is dropped the same way.
build/extracted/amplifier_active.spice: build/gds/amplifier.gds layout/active_devices.py
	$(SIGNOFF) extract signoff/amplifier.toml amplifier
	python3 layout/active_devices.py build/extracted/amplifier.spice $@ --model sg13_hv_pmos

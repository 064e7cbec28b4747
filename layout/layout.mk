# ------------------------------------------------------------------------------
# layout.mk    drawn blocks from their KLayout scripts
# ------------------------------------------------------------------------------

KLAYOUT       ?= klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS       += build/gds/npn_pair.gds
LAYOUTS       += build/gds/array.gds

export PDK_ROOT ?= /opt/pdk

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -zz -r $<

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $*

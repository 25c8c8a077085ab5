# ------------------------------------------------------------------------------
# layout.mk    layout and extraction rules
# ------------------------------------------------------------------------------

export KLAYOUT_PATH ?= $(PDK_ROOT)/$(PDK)/libs.tech/klayout

KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX        := .venv/kpex/bin/kpex

LAYOUTS     := $(CELLS:%=build/gds/%.gds)
EXTRACTIONS := $(CELLS:%=build/pex/%.spice)

.PHONY: layouts extractions

build: layouts extractions

layouts: $(LAYOUTS)

extractions: $(EXTRACTIONS)

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

build/gds/%.gds: layout/%.py layout/canvas.py layout/schematic.py build/netlist/%.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -rd schematic=build/netlist/$*.spice -rd output=$@ -r $<
	@test -s $@

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# klayout-pex is published for Python 3.12 only, so it gets a venv of its own.

$(KPEX):
	$(KPEX_PYTHON) -m venv .venv/kpex
	.venv/kpex/bin/pip install --quiet klayout-pex==0.11.1

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice | $(KPEX)
	@mkdir -p $(@D) build/pex/$*.run
	$(KPEX) extract --pdk ihp-sg13g2 --2.5D --blackbox y --gds $< --schematic build/netlist/$*.spice \
	    --cell $* --out-dir build/pex/$*.run --out-netlist $@
	@test -s $@

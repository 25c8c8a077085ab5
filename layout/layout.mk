# ------------------------------------------------------------------------------
# layout.mk    layout and extraction rules
# ------------------------------------------------------------------------------

export KLAYOUT_PATH ?= $(PDK_ROOT)/$(PDK)/libs.tech/klayout

KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX        := .venv/kpex/bin/kpex

KPEX_DECK   := .venv/kpex/lib/python3.12/site-packages/klayout_pex/pdk/$(PDK)/libs.tech/kpex/sg13g2.lvs

LAYOUTS     := $(CELLS:%=build/gds/%.gds)
EXTRACTIONS := $(ISOLATED:%=build/pex/%.spice)
COMPARISONS := $(ISOLATED:%=build/lvs/%.lvsdb)

.PHONY: layouts extractions comparisons deck-lvs

build: layouts extractions comparisons

layouts: $(LAYOUTS)

extractions: $(EXTRACTIONS)

comparisons: $(COMPARISONS)

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

build/gds/%.gds: layout/%.py layout/canvas.py layout/schematic.py build/netlist/%.spice $(PARAMETERS)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -rd schematic=build/netlist/$*.spice -rd parameters=$(PARAMETERS) -rd output=$@ -r $<
	@test -s $@

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# klayout-pex is published for Python 3.12 only, so it gets a venv of its own.

$(KPEX):
	$(KPEX_PYTHON) -m venv .venv/kpex
	.venv/kpex/bin/pip install --quiet --disable-pip-version-check klayout-pex==0.11.1

# The extraction of a cell with subcells is flat, and the nets inside each
# subcell instance are renamed as signoff names them (x1_gate), so that the
# benches probe the same names on both views.
build/pex/%.spice: build/gds/%.gds build/netlist/%.spice | $(KPEX) $(PYTHON_ENV)
	@mkdir -p $(@D) build/pex/$*.run
	$(KPEX) extract --pdk ihp-sg13g2 --2.5D --blackbox y --gds $< --schematic build/netlist/$*.spice \
	    --cell $* --out-dir build/pex/$*.run --out-netlist build/pex/$*.run/flat.spice
	$(PYTHON) -m brosize.flat_names build/netlist/$*.spice build/pex/$*.run/flat.spice $@ --cell $*
	@test -s $@

# ------------------------------------------------------------------------------
# Deck LVS
# ------------------------------------------------------------------------------
# signoff's LVS refuses the isolbox, and the kit's deck as installed leaves the
# isolbox I terminal off its ring, so the copy of the deck that klayout-pex ships,
# which ties the ring, compares the layout with a device-level netlist (D and M
# names instead of X). Paths are absolute, as the deck writes beside its input.

build/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(PARAMETERS) xschem/brosize.tcl
	$(call xschem_netlist,; set spiceprefix 0)

build/lvs/sampler.spice: xschem/bootstrap_switch.sch xschem/clock_generator.sch

build/lvs/%.lvsdb: build/gds/%.gds build/lvs/%.spice | $(KPEX)
	rm -rf $@ build/lvs/$*.run
	@mkdir -p build/lvs/$*.run
	cd build/lvs/$*.run && $(KLAYOUT) -b -r $(abspath $(KPEX_DECK)) \
	    -rd input=$(abspath $(or $(LVS_LAYOUT),$<)) -rd topcell=$* -rd schematic=$(abspath build/lvs/$*.spice) \
	    -rd report=$(abspath $@) -rd target_netlist=$(abspath build/lvs/$*.run/$*.cir) \
	    -rd run_mode=deep -rd top_lvl_pins=true -rd spice_net_names=true > deck.log 2>&1
	@test -s $@

# The deck draws the substrate over the top cell's extent, which pulls every
# isolbox of a subcell up into the top cell, where the schematic has none. The
# sampler is compared with its bootstrap cell flattened into it.
build/lvs/sampler.gds: build/gds/sampler.gds layout/flatten.py | $(PYTHON_ENV)
	@mkdir -p $(@D)
	$(PYTHON) layout/flatten.py $< $@ sampler bootstrap_switch

build/lvs/sampler.lvsdb: LVS_LAYOUT := build/lvs/sampler.gds
build/lvs/sampler.lvsdb: build/lvs/sampler.gds

deck-lvs: $(COMPARISONS) | $(PYTHON_ENV)
	$(PYTHON) -m brosize.deck_lvs $(COMPARISONS) $(ISOLATED:%=--cell %)

build/gds/sampler.gds: build/gds/bootstrap_switch.gds build/gds/clock_generator.gds

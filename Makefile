# ------------------------------------------------------------------------------
# Makefile    build, sign-off and tests of the brosize sampler
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

VENV_PYTHON ?= python3
PYTHON      := .venv/py/bin/python
PYTHON_ENV  := .venv/py/installed
KLAYOUT     ?= klayout
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

PARAMETERS  ?= design/parameters.json

CELLS       := isolated_nmos bootstrap_switch clock_generator sampler

# Cells that hold an isolbox, which Magic cannot extract: klayout-pex extracts
# them and the deck LVS compares them
ISOLATED    := isolated_nmos bootstrap_switch sampler
NETLISTS    := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists test signoff clean
.DELETE_ON_ERROR:

all: build deck-lvs latchup signoff

build: netlists

netlists: $(NETLISTS)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Every rule that runs the project's Python takes this as an order-only
# prerequisite, so the first make or make test on a fresh clone installs the
# package with its test extras. The stamp follows pyproject.toml.

$(PYTHON_ENV): pyproject.toml
	$(VENV_PYTHON) -m venv .venv/py
	.venv/py/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder. The argument
# adds Tcl settings.
#
# Device sizes come from the parameter file through xschem/brosize.tcl. xschem
# writes ? for a failed tcleval and still exits 0, so the command run after the
# netlist exits 10 if brosize raised an error or was never defined. -r keeps
# stderr open for the error messages. The project's own symbols are found
# through the library path, and a subcircuit that xschem still cannot find is
# only a comment in the netlist, so the rule looks for that comment too.

XSCHEM_SETUP = set undo_type memory; set top_is_subckt 1; \
               append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; \
               set brosize_parameters {$(abspath $(PARAMETERS))}; source xschem/brosize.tcl
XSCHEM_CHECK = if {![info exists brosize_errors] || [llength $$brosize_errors]} {exit 10}

define xschem_netlist
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -r -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl '$(XSCHEM_SETUP)$1' --command '$(XSCHEM_CHECK)' \
	    -o $(@D) -N $(@F) $<
	@test -s $@
	@! grep -H 'IS MISSING' $@
endef

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(PARAMETERS) xschem/brosize.tcl
	$(call xschem_netlist,)

# The sampler's netlist holds the netlists of its subcells
build/netlist/sampler.spice: xschem/bootstrap_switch.sch xschem/clock_generator.sch

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# design/devices.json, design/wiring.toml, design/sampler.json and
# design/parameters.json are generated and committed. These rules write them
# again, and make test checks that the committed files are what the generators
# give.

.PHONY: size parameters devices wiring compare

size: | $(PYTHON_ENV)
	.venv/py/bin/brosize size

parameters: | $(PYTHON_ENV)
	.venv/py/bin/brosize emit --output $(PARAMETERS)

# Without this rule a missing parameter file would leave the pattern rules of the
# netlists and layouts unused, and make would keep the old files. The test lets
# make -B pass.
$(PARAMETERS):
	@test -f $@ || { echo "$@ is missing: write it with make parameters" >&2; exit 1; }

devices: | $(PYTHON_ENV)
	$(PYTHON) -m brosize.devices --output design/devices.json --run-dir build/devices

wiring: build/pex/bootstrap_switch.spice | $(PYTHON_ENV)
	$(PYTHON) -m brosize.wiring $< --output design/wiring.toml \
	    --note "klayout-pex netlist of make build at `git log -1 --format=%h`"

compare: | $(PYTHON_ENV)
	$(PYTHON) -m brosize.compare --sizing design/sampler.json --run-dir build/compare

include layout/layout.mk
include rules/rules.mk
include benches/benches.mk

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: build
	signoff run signoff/sampler.toml

test: | $(PYTHON_ENV)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

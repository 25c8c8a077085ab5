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

CELLS       := isolated_nmos bootstrap_switch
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

define xschem_netlist
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1$1' \
	    -o $(@D) -N $(@F) $<
	@test -s $@
endef

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	$(call xschem_netlist,)

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# design/devices.json, design/wiring.toml and design/sampler.json are generated
# and committed. These rules write them again, and make test checks that the
# committed files are what the generators give.

.PHONY: size devices wiring compare

size: | $(PYTHON_ENV)
	.venv/py/bin/brosize size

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

# ------------------------------------------------------------------------------
# benches.mk    schematic-level benches
# ------------------------------------------------------------------------------

NGSPICE ?= ngspice

# ------------------------------------------------------------------------------
# Boost transient
# ------------------------------------------------------------------------------
# Each corner gets a run folder of its own, holding the deck as run, the cell
# netlist, the kit's .spiceinit, the log, the waveforms and the pair check.

BOOST_CORNERS := tt ss_hot ff_cold
BOOST_CELL    ?= build/netlist/bootstrap_switch.spice

boost_corner_tt      := mos_tt cap_typ 27
boost_corner_ss_hot  := mos_ss cap_wcs 85
boost_corner_ff_cold := mos_ff cap_bcs 0

boost_models = $(or $(word $1,$(boost_corner_$2)),$(error no boost corner $2))

.PHONY: boost
.SECONDARY: $(BOOST_CORNERS:%=build/boost/%/waves.txt)

boost: build/boost/report.txt

# ngspice -b exits 0 after a failed measure or a missing vector, so the log is
# searched for errors and the waveform file must exist.
build/boost/%/waves.txt: benches/boost.sp $(BOOST_CELL)
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/
	cp $(BOOST_CELL) $(@D)/cell.spice
	sed -e 's/^\.lib cornerMOShv\.lib mos_tt$$/.lib cornerMOShv.lib $(call boost_models,1,$*)/' \
	    -e 's/^\.lib cornerCAP\.lib cap_typ$$/.lib cornerCAP.lib $(call boost_models,2,$*)/' \
	    -e 's/^\.temp 27$$/.temp $(call boost_models,3,$*)/' \
	    benches/boost.sp > $(@D)/boost.sp
	test `grep -c -x -e '.lib cornerMOShv.lib $(call boost_models,1,$*)' \
	    -e '.lib cornerCAP.lib $(call boost_models,2,$*)' \
	    -e '.temp $(call boost_models,3,$*)' $(@D)/boost.sp` -eq 3
	cd $(@D) && $(NGSPICE) -b boost.sp > run.log 2>&1
	! grep -i -n 'error' $(@D)/run.log
	test -s $@

build/boost/%/terminal_pairs.txt: build/boost/%/waves.txt src/brosize/terminal_pairs.py \
                                  src/brosize/waveforms.py | $(PYTHON_ENV)
	$(PYTHON) -m brosize.terminal_pairs $(@D)/boost.sp $< --top x1 > $@

build/boost/report.txt: $(BOOST_CORNERS:%=build/boost/%/terminal_pairs.txt)
	{ echo "boost transient, made by make boost on `date -u +%F`"; \
	  echo "cell netlist $(BOOST_CELL), md5 `md5sum < $(BOOST_CELL) | cut -c1-12`"; \
	  echo "schematic at commit `git log -1 --format=%h -- xschem/bootstrap_switch.sch`"; \
	  for corner in $(BOOST_CORNERS); do \
	    echo; \
	    echo "corner $$corner: `grep -e '^\.lib' -e '^\.temp' build/boost/$$corner/boost.sp | tr '\n' ' '`"; \
	    grep -E '^(vgs|gate|vout|bot)_[a-z_]+ = [-+.0-9e]+$$' build/boost/$$corner/run.log; \
	    cat build/boost/$$corner/terminal_pairs.txt; \
	  done; } > $@
	test `grep -c -E '^(vgs_first|vgs_high|vgs_low|gate_peak)_v = [-+.0-9e]+$$' $@` -eq 12

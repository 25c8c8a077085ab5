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

# A run folder holds the kit's .spiceinit, the cell netlist as cell.spice and the
# deck with its three corner lines swapped. $1 is the deck, $2 the corner, $3 the
# cell netlist.
define corner_folder
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/
	cp $3 $(@D)/cell.spice
	sed -e 's/^\.lib cornerMOShv\.lib mos_tt$$/.lib cornerMOShv.lib $(call boost_models,1,$2)/' \
	    -e 's/^\.lib cornerCAP\.lib cap_typ$$/.lib cornerCAP.lib $(call boost_models,2,$2)/' \
	    -e 's/^\.temp 27$$/.temp $(call boost_models,3,$2)/' \
	    $1 > $(@D)/$(notdir $1)
	test `grep -c -x -e '.lib cornerMOShv.lib $(call boost_models,1,$2)' \
	    -e '.lib cornerCAP.lib $(call boost_models,2,$2)' \
	    -e '.temp $(call boost_models,3,$2)' $(@D)/$(notdir $1)` -eq 3
endef

# ngspice -b exits 0 after a failed measure or a missing vector, so the log is
# searched for errors and the waveform file must exist.
define corner_run
	cd $(@D) && $(NGSPICE) -b $(notdir $1) > run.log 2>&1
	! grep -i -n 'error' $(@D)/run.log
	test -s $@
endef

build/boost/%/waves.txt: benches/boost.sp $(BOOST_CELL)
	$(call corner_folder,benches/boost.sp,$*,$(BOOST_CELL))
	$(call corner_run,benches/boost.sp)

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

# ------------------------------------------------------------------------------
# Step study
# ------------------------------------------------------------------------------
# A run folder is build/step/VARIANT-CORNER-CASE. design/attempts/VARIANT holds
# dut.sp, which places the cell, and cell.spice where the variant is not the
# built schematic. A case is the input before and after the step, and the load.

STEP_VARIANTS ?= classic shaped pretrack schematic tpre20 tpre25 tpre30 lowerplate
STEP_CORNERS  := tt ss_hot ff_cold
STEP_CASES    := up0p2 up0p3 up0p46 up1p0 up2p7 dn0p46 dn2p7 \
                 up0p46c1 up0p46c2 up0p46c8 up2p7c1 up2p7c2 up2p7c8 flat2p0

step_case_up0p2    := 1.2  1.4  4p
step_case_up0p3    := 1.2  1.5  4p
step_case_up0p46   := 1.2  1.66 4p
step_case_up1p0    := 1.0  2.0  4p
step_case_up2p7    := 0.3  3.0  4p
step_case_dn0p46   := 1.66 1.2  4p
step_case_dn2p7    := 3.0  0.3  4p
step_case_up0p46c1 := 1.2  1.66 1p
step_case_up0p46c2 := 1.2  1.66 2p
step_case_up0p46c8 := 1.2  1.66 8p
step_case_up2p7c1  := 0.3  3.0  1p
step_case_up2p7c2  := 0.3  3.0  2p
step_case_up2p7c8  := 0.3  3.0  8p
step_case_flat2p0  := 2.0  2.0  4p

step_word    = $(word $1,$(subst -, ,$2))
step_case    = $(or $(step_case_$(call step_word,3,$1)),$(error no step case in $1))
step_dir     = design/attempts/$(call step_word,1,$1)
step_cell    = $(or $(wildcard $(call step_dir,$1)/cell.spice),$(BOOST_CELL))

.PHONY: step
.PRECIOUS: build/step/%/waves.txt build/step/%/terminal_pairs.txt
.SECONDEXPANSION:

step: $(STEP_VARIANTS:%=build/step/%/report.txt)

build/step/%/waves.txt: benches/step.sp $(BOOST_CELL) $$(wildcard design/attempts/$$(firstword $$(subst -, ,$$*))/*)
	$(call corner_folder,benches/step.sp,$(call step_word,2,$*),$(call step_cell,$*))
	{ set -- $(call step_case,$*); \
	  echo ".param vfrom = $$1"; echo ".param vto = $$2"; echo ".param cload = $$3"; \
	  cat $(call step_dir,$*)/dut.sp; } > $(@D)/case.sp
	$(call corner_run,benches/step.sp)

build/step/%/terminal_pairs.txt: build/step/%/waves.txt src/brosize/terminal_pairs.py | $(PYTHON_ENV)
	$(PYTHON) -m brosize.terminal_pairs $(@D)/step.sp $< --top x1 > $@

# One line a run: margin, worst sustained pair and its longest run, M1's gate-to-
# drain excess, VGS late in the track, settling at the sampling instant and the
# change of the held output over the first hold.
build/step/%/report.txt: $$(foreach c,$(STEP_CORNERS),$$(foreach k,$(STEP_CASES),build/step/$$*-$$c-$$k/terminal_pairs.txt)) src/brosize/step_report.py
	mkdir -p $(@D)
	$(PYTHON) -m brosize.step_report "step study of $*, made by make step on `date -u +%F`" \
	    $(foreach c,$(STEP_CORNERS),$(foreach k,$(STEP_CASES),build/step/$*-$c-$k)) > $@.part
	mv $@.part $@

# cayenne-retina build and test

SHELL := /bin/bash
MAKEFLAGS += --jobs=$(shell nproc)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
BLOCKS := ota lpf rectifier photoreceptor
# blocks with rows over mismatch samples, whose predictions retina predicted checks
SAMPLED := ota lpf rectifier
# cells built for layout and LVS only, judged in a block's configuration
CELLS := doubled_pair
SPEC := spec/ab_pixel.spec
LIMITS := signoff/ab_pair.limits.toml
DATABASE := build/sizing/ab_pixel.tcl
# gm and tau predictions with the ota's junctions as drawn
DRAWN := build/sizing/drawn.tcl

TOOL := tool/retina $(wildcard tool/lib/*.tcl)
TEMPLATES := $(addprefix plan/,$(addsuffix .tcl,$(BLOCKS)))
PLANS := $(addprefix build/plans/,$(addsuffix .tcl,$(BLOCKS) $(CELLS)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(BLOCKS) $(CELLS)))
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS) $(CELLS)))
LEFS := $(addprefix build/lef/,$(addsuffix .lef,$(BLOCKS)))
LEAVES := $(wildcard layout/leaf/*.tcl)

# the spec's corners and the slow-and-cold crossing, from the locked limits
CORNERS := $(shell tclsh tool/retina corners $(SPEC) $(LIMITS))
ifeq ($(strip $(CORNERS)),)
$(error retina corners printed no corner; see tclsh tool/retina corners $(SPEC) $(LIMITS))
endif
DEVICES := $(addprefix build/devices/,$(addsuffix .tcl,$(CORNERS)))
# mismatch is sampled at tt for each device type
MODELS := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
MISMATCH := $(addprefix build/devices/mismatch-,$(addsuffix .tcl,$(MODELS)))

.PHONY: all devices sizing plans netlists layouts predictions test tests theory signoff area sims mc check-shield check-capm10 clean
.DELETE_ON_ERROR:

all: netlists layouts predictions

devices: $(DEVICES) $(MISMATCH)
sizing: $(DATABASE)
plans: $(PLANS)
netlists: $(NETLISTS)
layouts: $(GDS) $(LEFS)
predictions: $(DRAWN)

# The list of models and sizes to characterise changes its time only when
# its text changes, so a template edit that keeps the list (a fault patch)
# does not characterise every corner again.
SWEEPS := build/devices/sweeps.txt
$(SWEEPS): $(TOOL) $(TEMPLATES)
	tclsh tool/retina sweeps $@ $(TEMPLATES)

# one ngspice run and one run folder for each corner
build/devices/%.tcl: $(TOOL) $(LIMITS) $(SWEEPS)
	tclsh tool/retina characterise $* $(LIMITS) build/devices $(TEMPLATES)

# one run folder for each device type; gm/ID for the model card comes from tt
build/devices/mismatch-%.tcl: build/devices/tt.tcl $(TOOL) $(LIMITS) $(SWEEPS)
	tclsh tool/retina mismatch $* $(LIMITS) build/devices $(TEMPLATES)

$(DATABASE): $(SPEC) $(LIMITS) $(DEVICES) $(MISMATCH) $(TOOL)
	tclsh tool/retina size $(SPEC) $(LIMITS) build/devices $@

build/plans/%.tcl: plan/%.tcl $(DATABASE) $(TOOL)
	tclsh tool/retina plan $< $(DATABASE) $@

# the filter holds the ota
build/plans/lpf.tcl: build/plans/ota.tcl
build/cells/lpf.spice build/gds/lpf.gds: build/plans/ota.tcl

build/cells/%.spice: build/plans/%.tcl $(TOOL)
	tclsh tool/retina netlist $< $@

# Magic writes the GDS and the LEF in one run
build/gds/%.gds build/lef/%.lef: build/plans/%.tcl layout/%.tcl layout/block.tcl $(LEAVES) tool/lib/plan.tcl tool/lib/tiler.tcl
	@mkdir -p build/gds build/lef build/log
	RETINA_PLAN=$< RETINA_BUILD=build $(MAGIC) layout/$*.tcl > build/log/magic-$*.log 2>&1 \
		|| { tail -n 30 build/log/magic-$*.log; exit 1; }

# Flat extraction of a built cell, for its drawn source and drain areas
build/junctions/%.ext: build/gds/%.gds layout/extract.tcl
	@mkdir -p build/junctions build/log
	RETINA_CELL=$* RETINA_BUILD=build $(MAGIC) layout/extract.tcl > build/log/extract-$*.log 2>&1 \
		|| { tail -n 30 build/log/extract-$*.log; exit 1; }

$(DRAWN): $(DATABASE) build/plans/ota.tcl build/junctions/ota.ext $(TOOL)
	tclsh tool/retina predict $(DATABASE) build/devices build/plans/ota.tcl build/junctions/ota.ext $@

# TESTS

test: tests signoff check-shield check-capm10

tests: netlists $(DRAWN)
	tclsh tests/all.tcl

theory:
	tclsh tool/retina theory

# A verdict other than PASS or OPEN, or no verdict at all, fails the target,
# and so does a mismatch prediction under 0.75 of its 40-sample figure, or a
# block box that differs from signoff's cell area.
signoff: all
	@mkdir -p build/log
	@status=0; for block in $(BLOCKS); do \
		signoff run signoff/$$block.toml 2>&1 | tee build/log/signoff-$$block.txt; \
		tail -n 1 build/log/signoff-$$block.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
		if [[ " $(SAMPLED) " == *" $$block "* ]]; then tclsh tool/retina predicted $(DATABASE) $$block || status=1; fi; \
	done; \
	tclsh tool/retina area $(foreach block,$(BLOCKS),--report $(block)=build/signoff/$(block)) \
		--report doubled_pair=build/signoff/ota plan/area.tcl build/plans build/gds $(BLOCKS) $(CELLS) || status=1; \
	exit $$status

# LIGHT SHIELD AND CAPM.10

# Metal3 on VSS over every junction outside the photodiodes, on each built
# cell.
check-shield: layouts
	@test -n "$(PYTHON_EXE)" || { echo "check-shield: PYTHON_EXE is not set"; exit 1; }
	@status=0; for cell in $(BLOCKS) $(CELLS); do \
		"$(PYTHON_EXE)" tool/check_shield.py build/gds/$$cell.gds $$cell --net VSS || status=1; \
	done; exit $$status

# The DRC decks that signoff runs leave rule capm.10 out, so this check
# stands in for it. A cell whose plan holds a MiM device must show capm.
check-capm10: layouts
	@test -n "$(PYTHON_EXE)" || { echo "check-capm10: PYTHON_EXE is not set"; exit 1; }
	@status=0; for cell in $(BLOCKS) $(CELLS); do \
		if grep -q cap_mim build/plans/$$cell.tcl; then capm=present; else capm=absent; fi; \
		"$(PYTHON_EXE)" tool/check_capm10.py build/gds/$$cell.gds $$cell --capm $$capm || status=1; \
	done; exit $$status

# area of every leaf and block against its budget, and the pixel's table
area: all
	tclsh tool/retina area plan/area.tcl build/plans build/gds $(BLOCKS) $(CELLS)

# benches that no row judges, printed for the design notes
sims: all
	signoff sim signoff/ota.toml step
	signoff sim signoff/ota.toml dc --samples 0
	signoff sim signoff/rectifier.toml ac

# mismatch rows against 300 fixed-seed samples, one block after another;
# not part of CI
mc: all
	tclsh tool/retina mc $(DATABASE) $(SAMPLED)

clean:
	rm -rf build

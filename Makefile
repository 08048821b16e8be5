# cayenne-retina build and test

SHELL := /bin/bash
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
BLOCKS := ota

PLANS := $(addprefix plan/,$(addsuffix .tcl,$(BLOCKS)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(BLOCKS)))
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))
LEFS := $(addprefix build/lef/,$(addsuffix .lef,$(BLOCKS)))
TOOL := tool/retina tool/lib/plan.tcl tool/lib/netlist.tcl
LEAVES := $(wildcard layout/leaf/*.tcl)

.PHONY: all netlists layouts test tests signoff sims clean
.DELETE_ON_ERROR:

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(GDS) $(LEFS)

build/cells/%.spice: plan/%.tcl $(TOOL)
	tclsh tool/retina netlist $< $@

# Magic writes the GDS and the LEF in one run
build/gds/%.gds build/lef/%.lef: plan/%.tcl layout/%.tcl $(LEAVES) tool/lib/plan.tcl
	@mkdir -p build/gds build/lef build/log
	RETINA_PLAN=$< RETINA_BUILD=build $(MAGIC) layout/$*.tcl > build/log/magic-$*.log 2>&1 \
		|| { tail -n 30 build/log/magic-$*.log; exit 1; }

# TESTS

test: tests signoff

tests: netlists
	tclsh tests/all.tcl

# A verdict other than PASS or OPEN, or no verdict at all, fails the target.
signoff: all
	@mkdir -p build/log
	@status=0; for block in $(BLOCKS); do \
		signoff run signoff/$$block.toml 2>&1 | tee build/log/signoff-$$block.txt; \
		tail -n 1 build/log/signoff-$$block.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; exit $$status

# benches that no row judges, printed for the design notes
sims: all
	signoff sim signoff/ota.toml step
	signoff sim signoff/ota.toml dc --samples 0

clean:
	rm -rf build

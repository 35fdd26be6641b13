CELLS := esro pump clamp reference pgcomp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlist sim test test-measure clean

all: netlist

# NETLISTS
# Simulation netlists keep the estimated wire loads; the LVS ones drop every
# instance marked lvs_ignore.
netlist: $(SIM_NETLISTS) $(LVS_NETLISTS)

build/xschem/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	@rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1 || true
	@tclsh tools/check_netlist.tcl $@ $*

build/lvs/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	@rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1; set lvs_netlist 1' -o $(abspath $(@D)) $< > $@.log 2>&1 || true
	@tclsh tools/check_netlist.tcl $@ $*

$(HOME)/.xschem:
	mkdir -p $@

# SIMULATION
sim: netlist
	signoff sim signoff/copstart.toml startup --corner tt

# TESTS
test-measure:
	tclsh tests/all.tcl

test: netlist test-measure
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

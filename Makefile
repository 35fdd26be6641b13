CELLS := esro pump clamp reference pgcomp
LAYOUT_CELLS := esro pump clamp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
PICTURES := $(LAYOUT_CELLS:%=doc/layout_%.png)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
MODEL_SOURCES := model/copstart_math.sv model/esro.sv model/dickson.sv model/clamp.sv \
	model/loads.sv model/copstart_model.sv

.PHONY: all netlist layout pictures sim test test-measure model-test clean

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

# LAYOUT
# Each script writes build/layout/CELL.gds in the session that generated its
# devices. Magic can exit 0 after a failed script, so the GDS is judged.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$@ not written, see build/layout/$*.log" >&2; exit 1; }

# Pictures for the documents, generated from the GDS and committed.
pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds tools/generate_layout_picture.py
	$(PYTHON_EXE) tools/generate_layout_picture.py $< $@ 800 400

# SIMULATION
sim: netlist
	signoff sim signoff/copstart.toml startup --corner tt

# TESTS
test-measure:
	tclsh tests/all.tcl

test: netlist layout test-measure model-test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

# MODEL
# The testbench reads its tables from tests/cases, so it runs from the top
# folder.
model-test: build/model/tb_copstart_model.vvp
	vvp -n $<

build/model/tb_copstart_model.vvp: $(MODEL_SOURCES) model/curve_table.svh model/tb/tb_copstart_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I model -o $@ $(MODEL_SOURCES) model/tb/tb_copstart_model.sv

clean:
	rm -rf build

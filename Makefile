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

.PHONY: all netlist layout pictures sim test test-measure model-test clean record record-vin record-load record-pg record-model record-srf \
	record-power record-stretch plots plot-pg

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
# One start-up transient of the whole converter at tt and 200 mV, with the
# drawn core extracted from its layouts, as the sign-off runs it.
sim: netlist layout
	signoff sim signoff/copstart.toml startup --corner tt --at vdd=0.2 --at tank_series=0 --at run_us=0 \
		--samples 0 --out build/sim

# RECORDS
# Sweeps of the converter for the datasheet, run outside CI. signoff sim
# exits 1 when any point of a sweep misses a row, so its status is left to
# tools/record.tcl, which keeps the misses in the CSV and fails on a run that
# failed. Each sweep writes its log last, so an interrupted one is rerun.
RECORD_CORNERS := tt,slow_cold,fast_hot
RECORD_VDD := 0.100,0.125,0.150,0.175,0.200,0.225,0.250
RECORD_LOADS := 0,1e-6,2e-6,4e-6,6e-6,10e-6
RECORD_CSELF := 0,0.1,0.2,0.5,1,2,3
RECORD_CSELF_VDD := 0.150,0.200
RECORD_NOLOAD_VDD := 0.250
RECORD_NOLOAD_SKEW := sf_cold
RECORD_SAMPLES := 30
RECORD_PG_RATES := 0.0005,0.00025
RECORD_SKEW_CORNERS := fs_hot,sf_cold
RECORD_POWER_VDD := 0.100,0.150,0.200,0.250
RECORD_JOBS := 3
comma := ,
RECORD_INPUTS := $(SIM_NETLISTS) $(LAYOUTS) signoff/copstart.toml signoff/copstart.limits.toml \
	$(wildcard spice/*.spice measure/*.tcl)
SIGNOFF_SIM := signoff sim signoff/copstart.toml

record: record-vin record-load record-pg record-model record-srf record-power record-stretch

build/record/vin.log: bench/startup.sp $(RECORD_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF_SIM) startup --corner $(RECORD_CORNERS) --samples 0 --at vdd=$(RECORD_VDD) \
		--at tank_series=0 --at run_us=0 -j $(RECORD_JOBS) --out build/record/vin > $@.part 2>&1 || true
	@mv $@.part $@

build/record/load.log: bench/startup.sp $(RECORD_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF_SIM) startup --corner $(RECORD_CORNERS) --samples 0 --at vdd=0.2 --at iload=$(RECORD_LOADS) \
		--at tank_series=0 --at run_us=0 -j $(RECORD_JOBS) --out build/record/load > $@.part 2>&1 || true
	@mv $@.part $@

# The inductors' self-capacitance in pF, the same on L1 and L2. --at sweeps
# every combination, so each value is its own signoff sim of the start-up,
# the no-load run and the no-load run at the skewed crossing, with their logs
# in build/record/srf and a log of the value written last. run_us=0 keeps the
# start-up to its own run length (60 us at 150 mV), where rows would add
# 20 us runs.
CSELF_LOGS := $(foreach cself,$(subst $(comma), ,$(RECORD_CSELF)),build/record/srf/cself_$(cself).log)

build/record/srf/cself_%.log: bench/startup.sp bench/noload.sp signoff/crossings.toml $(RECORD_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF_SIM) startup --corner $(RECORD_CORNERS) --at vdd=$(RECORD_CSELF_VDD) --at run_us=0 $(CSELF_AT) \
		--out $(@D)/startup_$* > $(@D)/startup_$*.log 2>&1 || true
	$(SIGNOFF_SIM) noload --corner $(RECORD_CORNERS) --at vdd=$(RECORD_NOLOAD_VDD) $(CSELF_AT) \
		--out $(@D)/noload_$* > $(@D)/noload_$*.log 2>&1 || true
	signoff sim signoff/crossings.toml noload --corner $(RECORD_NOLOAD_SKEW) --at vdd=$(RECORD_NOLOAD_VDD) $(CSELF_AT) \
		--out $(@D)/noload_skew_$* > $(@D)/noload_skew_$*.log 2>&1 || true
	cat $(@D)/startup_$*.log $(@D)/noload_$*.log $(@D)/noload_skew_$*.log > $@.part
	@mv $@.part $@

build/record/srf/cself_%.log: CSELF_AT = --samples 0 --at tank_series=0 --at tank_cs1=$*e-12 --at tank_cs2=$*e-12 \
	-j $(RECORD_JOBS)

build/record/srf.log: $(CSELF_LOGS)
	cat $^ > $@

# The thresholds at the static rate and at half of it, to show that the
# static rate is slow enough.
build/record/pg.log: bench/pg.sp $(RECORD_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF_SIM) pg --corner $(RECORD_CORNERS) --samples $(RECORD_SAMPLES) --at weak=0 --at ramp=0 --at dip=0 \
		--at rate=$(RECORD_PG_RATES) -j $(RECORD_JOBS) --out build/record/pg > $@.part 2>&1 || true
	@mv $@.part $@

build/record/pg_skew.log: bench/pg.sp $(RECORD_INPUTS) signoff/crossings.toml
	@mkdir -p $(@D)
	signoff sim signoff/crossings.toml pg --corner $(RECORD_SKEW_CORNERS) --samples 0 --at weak=0 --at ramp=0 --at dip=0 \
		--at rate=$(RECORD_PG_RATES) -j $(RECORD_JOBS) --out build/record/pg_skew > $@.part 2>&1 || true
	@mv $@.part $@

# A failed model bench leaves no parameters, which fails tools/model_sweep.tcl.
build/record/model.log: model/bench.tcl model/fit.tcl model/run.tcl $(MODEL_SOURCES) $(RECORD_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF_SIM) model --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out build/record/model > $@.part 2>&1 || true
	@mv $@.part $@

# The start-up's power split at tt (bench/power.sp), through a configuration
# that adds that bench to the sign-off one and stays out of CI.
build/record/power.log: bench/power.sp signoff/record/power.toml $(RECORD_INPUTS)
	@mkdir -p $(@D)
	signoff sim signoff/record/power.toml power --corner tt --samples 0 --at vdd=$(RECORD_POWER_VDD) \
		-j $(RECORD_JOBS) --out build/record/power > $@.part 2>&1 || true
	@mv $@.part $@

# The generators run every time, so a failed run keeps failing the target.
record-vin: build/record/vin.log
	tclsh tools/record.tcl vin $< record/vout_vs_vin.csv corners=$(RECORD_CORNERS) vdd=$(RECORD_VDD)

record-load: build/record/load.log
	tclsh tools/record.tcl load $< record/vout_vs_load.csv corners=$(RECORD_CORNERS) iload=$(RECORD_LOADS)

record-model: build/record/model.log
	tclsh tools/model_sweep.tcl record/model_vs_load.csv build/record/model/spec/model

record-srf: build/record/srf.log
	tclsh tools/record.tcl srf $< record/vout_vs_cself.csv corners=$(RECORD_CORNERS) skew=$(RECORD_NOLOAD_SKEW) \
		vdd=$(RECORD_CSELF_VDD) noload_vdd=$(RECORD_NOLOAD_VDD) cself=$(RECORD_CSELF)

record-power: build/record/power.log
	tclsh tools/power_split.tcl record/power_split.csv build/record/power

# What the stretch rows ask of the ring and the pump, from the model with the
# parameters fitted at tt and the ring's amplitude at 100 mV.
record-stretch: build/record/model.log record-power tools/stretch_model.tcl
	tclsh tools/stretch_model.tcl record/stretch_model.csv build/record/model/spec/model/tt_vdd_0.2/parameters.txt \
		record/power_split.csv

record-pg: build/record/pg.log build/record/pg_skew.log
	tclsh tools/record.tcl pg build/record/pg.log record/pg_thresholds.csv corners=$(RECORD_CORNERS) \
		samples=$(RECORD_SAMPLES) rate=$(RECORD_PG_RATES)
	tclsh tools/record.tcl pg build/record/pg_skew.log record/pg_thresholds_skew.csv \
		corners=$(RECORD_SKEW_CORNERS) samples=0 rate=$(RECORD_PG_RATES)

# PLOTS
# ngspice draws the datasheet's curves through gnuplot from the records and
# from the start-up raw files that record-vin leaves in build/record/vin.
plots: record
	@command -v gnuplot > /dev/null || apt-get install -y -qq gnuplot-nox > /dev/null
	tclsh tools/plots.tcl

# The thresholds' plot alone, from record/pg_thresholds.csv.
plot-pg: record-pg
	@command -v gnuplot > /dev/null || apt-get install -y -qq gnuplot-nox > /dev/null
	tclsh tools/plots.tcl pg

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

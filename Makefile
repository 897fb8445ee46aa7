CONFIG := signoff/odel.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: typical corners mismatch trim stability startup currents powerdown logic crossed yield trim-corners trim-records test unit signoff core core-gds core-png model model-terms model-records lo-start qpsk datasheet datasheet-data flow

typical: core-gds
	signoff sim $(CONFIG) modulator --corner tt --samples 0
	grep '^spectrum' build/signoff/odel.sim.modulator/spec/modulator/tt/post.log

corners: core-gds
	for corner in $(CORNERS); do signoff sim $(CONFIG) modulator --corner $$corner --samples 0 || exit 1; done

mismatch: core-gds
	signoff sim $(CONFIG) modulator --corner tt --samples 16

trim: core-gds
	signoff sim $(CONFIG) trim --corner $(CORNER)

stability: core-gds
	signoff sim $(CONFIG) stability --corner $(CORNER)

startup: core-gds
	signoff sim $(CONFIG) startup --corner $(CORNER)

currents: core-gds
	signoff sim $(CONFIG) currents --corner $(CORNER)

powerdown: core-gds
	signoff sim $(CONFIG) powerdown --corner $(CORNER)

model: core-gds
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model

qpsk:
	signoff sim $(CONFIG) qpsk --corner tt --samples 0 --out build/qpsk

# the model's default terms from the model bench at tt with the master LO as the
# duty loop sets it; a missed row still leaves terms.txt, so the bench's status
# is only printed and the writer fails if the run wrote no terms
model-terms: core-gds
	rm -rf build/model-terms
	-ODEL_MODEL_DUTY=nominal signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-terms
	tclsh model/write_terms.tcl build/model-terms/spec/model/tt/terms.txt model/odel.sv

# model bench variants: the master LO as the duty loop sets it, the other divider
# start state, and the transistor runs at half the maximum time step
MODEL_RECORDS := nominal:ODEL_MODEL_DUTY=nominal start_low:ODEL_DIVIDER_START=low half_step:ODEL_MODEL_STEP=half

model-records: core-gds
	mkdir -p build/model-records
	for record in $(MODEL_RECORDS); do \
		name=$${record%%:*}; \
		env $${record#*:} signoff sim $(CONFIG) model --corner tt --samples 0 \
			--out build/model-records/$$name > build/model-records/$$name.log 2>&1; \
		echo "exit status $$?" >> build/model-records/$$name.log; \
		cat build/model-records/$$name.log; \
	done

logic:
	tclsh benches/logic.tcl build/logic

lo-start: core-gds
	mkdir -p build
	signoff sim benches/records.toml lo_start --corner tt --samples 0 --out build/lo-start > build/lo-start.log 2>&1; \
		echo "exit status $$?" >> build/lo-start.log; cat build/lo-start.log

# plots from the recorded data in doc/data; the data come from datasheet-data
datasheet:
	command -v gnuplot >/dev/null || (apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox)
	gnuplot doc/plots.gp

# a missed row ends signoff sim with an error, so each run's status is only
# printed; the collector fails on any figure that a run did not write
datasheet-data: core-gds
	mkdir -p build/datasheet
	-signoff sim $(CONFIG) modulator --samples 0 --out build/datasheet/corners
	-signoff sim $(CONFIG) trim --corner tt --out build/datasheet/trim_tt
	-signoff sim $(CONFIG) trim --corner ss_cold --out build/datasheet/trim_ss_cold
	-signoff sim $(CONFIG) qpsk --corner tt --out build/datasheet/qpsk
	tclsh benches/datasheet_data.tcl

# records outside CI: each run keeps its log beside its folder, failures too
CROSSINGS := ss_cold_hv ff_hot_lv ff_hot_rhigh ss_cold_rlow
CROSSED_BENCHES := modulator lochain dutyloop stability startup powerdown

crossed: core-gds
	mkdir -p build/crossed
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 \
			--out build/crossed/$$corner > build/crossed/$$corner.log 2>&1; \
		echo "exit status $$?" >> build/crossed/$$corner.log; \
		cat build/crossed/$$corner.log; \
	done

yield: core-gds
	mkdir -p build/yield doc/data
	signoff sim $(CONFIG) modulator --corner tt --samples 100 --out build/yield/tt > build/yield/tt.log 2>&1; \
		echo "exit status $$?" >> build/yield/tt.log; cat build/yield/tt.log
	signoff sim $(CONFIG) modulator --corner ss_cold --samples 16 --out build/yield/ss_cold > build/yield/ss_cold.log 2>&1; \
		echo "exit status $$?" >> build/yield/ss_cold.log; cat build/yield/ss_cold.log
	tclsh benches/yield_stats.tcl build/yield/tt tt doc/data/yield_tt.csv
	tclsh benches/yield_stats.tcl build/yield/ss_cold ss_cold doc/data/yield_ss_cold.csv

trim-corners: core-gds
	mkdir -p build/trim-corners
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --out build/trim-corners/$$corner > build/trim-corners/$$corner.log 2>&1; \
		echo "exit status $$?" >> build/trim-corners/$$corner.log; \
		cat build/trim-corners/$$corner.log; \
	done

# the frozen code and its neighbours at half the maximum time step and with the
# window 10 ns later, at tt and ss_cold, to hold against the sweeps of trim-corners
trim-records: core-gds
	mkdir -p build/trim-records
	for corner in tt ss_cold; do for bench in trim_half_step trim_late_window; do \
		signoff sim benches/records.toml $$bench --corner $$corner \
			--out build/trim-records/$$corner-$$bench > build/trim-records/$$corner-$$bench.log 2>&1; \
		echo "exit status $$?" >> build/trim-records/$$corner-$$bench.log; \
		cat build/trim-records/$$corner-$$bench.log; \
	done; done

unit:
	tclsh tests/run.tcl

flow:
	tclsh benches/flow.tcl build/flow

signoff: core-gds
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test: unit signoff

core-gds:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

core: core-gds
	signoff run signoff/core.toml
	signoff sim $(CONFIG) modulator --corner tt --samples 0

core-png: core-gds
	klayout -zz -r layout/plot.py

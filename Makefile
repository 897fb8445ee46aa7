CONFIG := signoff/odel.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: typical corners mismatch trim stability startup currents test unit signoff core core-gds core-png

typical:
	signoff sim $(CONFIG) modulator --corner tt --samples 0
	grep '^spectrum' build/signoff/odel.sim.modulator/spec/modulator/tt/post.log

corners:
	for corner in $(CORNERS); do signoff sim $(CONFIG) modulator --corner $$corner --samples 0 || exit 1; done

mismatch:
	signoff sim $(CONFIG) modulator --corner tt --samples 16

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER)

stability:
	signoff sim $(CONFIG) stability --corner $(CORNER)

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER)

currents:
	signoff sim $(CONFIG) currents --corner $(CORNER)

unit:
	tclsh tests/run.tcl

signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test: unit signoff

core-gds:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

core: core-gds
	signoff run signoff/core.toml

core-png: core-gds
	klayout -zz -r layout/plot.py

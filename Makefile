# cadmus-split
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim check test clean audit

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@

build/netlist:
	mkdir -p $@

# main job: one duplex run of the whole macro at tt, high-band centre
sim: netlist
	signoff sim signoff/cadmus_split.toml duplex --corner tt --at band=1 --at fpos=0 --samples 0

test:
	python3 -m pytest -q measure/tests

check: netlist test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# loss audit at the worst corner of each band, one factor at a time set back to typical
audit: netlist
	cd measure && python3 audit.py ../build/audit --jobs 4

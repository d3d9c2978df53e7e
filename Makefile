# cadmus-split
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlist qnet-schematic layout layout-plots sim check test clean

all: netlist

netlist: $(NETLISTS) build/cs_qnet.sch

# cs_qnet is drawn from its section equations; signoff compares the committed sheet with this one
build/cs_qnet.sch: cells/cs_qnet_draw.py | build/netlist
	python3 cells/cs_qnet_draw.py $@

qnet-schematic:
	python3 cells/cs_qnet_draw.py cells/cs_qnet.sch

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@

build/netlist:
	mkdir -p $@

# drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl | build/layout
	$(MAGIC) $< >build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@

build/layout:
	mkdir -p $@

# layout pictures in doc/, drawn by layout/plot.py
layout-plots: doc/cs_clkdrv_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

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

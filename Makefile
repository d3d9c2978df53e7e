# cadmus-split
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# drawn blocks: each has a Magic script layout/NAME.tcl that writes build/layout/NAME.gds
LAYOUTS := cs_swbank cs_clkdrv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout-png qnet-bias sim check test clean audit

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@

build/netlist:
	mkdir -p $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# magic carries on after a script error, so only a fresh GDS counts as success
build/layout/%.gds: layout/%.tcl | build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 560

# the RF benches' initial conditions follow the band-switch bias nodes of cs_qnet
qnet-bias: build/netlist/cs_qnet.spice
	python3 benches/qnet_bias.py $< benches/qnet_bias.ic

# main job: one duplex run of the whole macro at tt, high-band centre
sim: netlist
	signoff sim signoff/cadmus_split.toml duplex --corner tt --at band=1 --at fpos=0 --samples 0

test:
	python3 -m pytest -q measure/tests

check: netlist layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# loss audit at the worst corner of each band, one factor at a time set back to typical
audit: netlist
	cd measure && python3 audit.py ../build/audit --jobs 4

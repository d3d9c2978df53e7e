# cadmus-split
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# drawn blocks: each has a Magic script layout/NAME.tcl that writes build/layout/NAME.gds and NAME.lef
LAYOUTS := cs_swbank cs_clkdrv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout-png startup-png qnet-bias qnet-probe sim check test clean audit crossed datasheet-runs

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@

build/netlist:
	mkdir -p $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# magic carries on after a script error, so only a fresh GDS and LEF count as success
build/layout/%.gds: layout/%.tcl | build/layout
	rm -f $@ build/layout/$*.lef
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ -a -s build/layout/$*.lef || { tail -20 build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 560

# power-up at tt, upper high-band edge (the startup row's slowest point at tt)
startup-png: netlist layout
	signoff sim signoff/cadmus_split.toml startup --corner tt --at band=1 --at fpos=1 --samples 0 --out build/startup_plot
	python3 doc/plots/startup.py build/startup_plot/spec/startup/tt_band_1.0_fpos_1.0 doc/startup.png

# the RF benches' initial conditions follow the band-switch bias nodes of cs_qnet
qnet-bias: build/netlist/cs_qnet.spice
	python3 benches/qnet_bias.py $< benches/qnet_bias.ic

# the duplex deck saves every band-switch terminal of cs_qnet, which measure/duplex.py reads back
qnet-probe: build/netlist/cs_qnet.spice spice/cadmus_split.spice benches/duplex.sp
	python3 benches/qnet_probe.py $< benches/qnet_probe.inc

# main job: the main_tt row, one duplex run of the whole macro at each band centre at tt, side by
# side. signoff sim exits 1 whenever any row that the bench feeds misses, so the verdict is read from
# its main_tt lines instead.
sim: netlist layout
	@rm -rf build/sim && mkdir -p build/sim
	@echo "two duplex runs at tt, about 3 minutes; logs in build/sim"
	@for band in 0 1; do \
		signoff sim signoff/cadmus_split.toml duplex --corner tt --at band=$$band --at fpos=0 --samples 0 \
			--out build/sim/band$$band >build/sim/band$$band.log 2>&1 & \
	done; wait
	@python3 measure/main_job.py build/sim/band0.log build/sim/band1.log

test:
	python3 -m pytest -q measure/tests

check: netlist layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# datasheet runs at tt outside the sign-off, about 40 minutes: TX compression at high-band centre
# (six duplex runs, three at a time), and at both band centres the RX port's match and the RANGE
# switching time into that band (a RANGE step, then ten duplex runs)
datasheet-runs: netlist layout
	rm -rf build/datasheet && mkdir -p build/datasheet
	signoff sim benches/datasheet.toml tx_compression --corner tt --at band=1 --at fpos=0 --samples 0 \
		--out build/datasheet/tx | tee build/datasheet/tx.log
	for band in 0 1; do \
		signoff sim benches/datasheet.toml rx_match --corner tt --at band=$$band --at fpos=0 --samples 0 \
			--out build/datasheet/rx$$band | tee build/datasheet/rx$$band.log; \
		signoff sim benches/datasheet.toml range_switch --corner tt --at band=$$band --at fpos=0 --samples 0 \
			--out build/datasheet/range$$band | tee build/datasheet/range$$band.log; \
	done

# loss audit at the worst corner of each band, one factor at a time set back to typical
audit: netlist
	cd measure && python3 audit.py ../build/audit --jobs 4

# block benches at the crossed corners of benches/crossed.toml, outside the sign-off. A corner that
# misses a row or fails to run is written beside the figures, and fails the target after every
# bench has run.
CROSSED_CORNERS := ff_cold ff_hot_lowv ss_cold_highv ss_hot_fastrc ff_hot_slowrc sf_cold fs_hot
CROSSED_BENCHES := vth div2 clkdrv swbank qnet diplex startup

crossed: $(CROSSED_BENCHES:%=build/crossed/%.txt)
	@! grep -H 'signoff sim exited' $^

build/crossed/%.txt: benches/%.sp benches/crossed.toml signoff/cadmus_split.toml spice/cadmus_split.spice \
		$(NETLISTS) $(LAYOUTS:%=build/layout/%.gds) | build/crossed
	rm -f $@.part
	for corner in $(CROSSED_CORNERS); do \
		signoff sim benches/crossed.toml $* --corner $$corner --samples 0 >>$@.part 2>&1 \
			|| echo "signoff sim exited $$? at $$corner" >>$@.part; \
	done
	mv $@.part $@

build/crossed:
	mkdir -p $@

# model sweeps over both bands in 5 MHz steps, every corner from its own block runs, then the results
# page and plots in doc/. Each run takes up to four processes, so -j2 fills 8 cores.
SWEEP_CORNERS := tt ss_hot ss_cold ff_hot
SWEEP_RUNS := $(foreach corner,$(SWEEP_CORNERS),$(corner)_0 $(corner)_1)

sweep: $(SWEEP_RUNS:%=build/sweep/%.txt)
	$(MAKE) sweep-doc

sweep-doc:
	python3 doc/plots/sweep.py build/sweep build/signoff/cadmus_split

build/sweep/%.txt: measure/model_bench.py measure/model_params.py model/cadmus_split.sv model/cadmus_split_sweep.sv \
		benches/model_switch.sp benches/model_net.sp benches/sweep.toml $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds)
	@mkdir -p build/sweep
	rm -rf build/sweep/$*
	echo "commit $$(git describe --always --dirty --abbrev=7)" >$@.part
	name=$*; signoff sim benches/sweep.toml sweep --corner $${name%_*} --at band=$${name##*_} --samples 0 \
		--out build/sweep/$* >>$@.part 2>&1 || echo "signoff sim exited $$?" >>$@.part
	mv $@.part $@


# cadmus-split

cadmus-split is a SKY130 full-duplex antenna interface hard macro for a sub-GHz radio. Transmit and
receive share one antenna on the same carrier f0. Four nfet switches, driven by 25 % quadrature
phases at fM = f0 - 20 MHz, join a common node COM to an LC quadrature network at the antenna. The
network lags each path by a further 90 degrees, so the conversion keeps only the lower sideband in
either direction of flow: TX at f0 + fM leaves ANT at f0, and a signal at ANT at f0 reaches RX at
the 20 MHz IF. TX and RX never share a frequency on the chip, and a diplexer at COM separates them.
RANGE selects the band at the antenna: 400 to 480 MHz, or 860 to 960 MHz. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
 CLKP/CLKN (2 fM) --> cs_div2 --P0..P3--> cs_clkdrv --G0..G3--+
 EN --------------->  (ENO)                                   |
                                                     +--------v--------+        +----------+
 TX (f0 + fM) --->--[ cs_diplex: TX high-pass ]--+   |    cs_swbank    |--B0..3-| cs_qnet  |<--> ANT (f0)
                                                 COM-|  4 x nfet_01v8  |        | RANGE    |
 RX (20 MHz) <------[ cs_diplex: RX low-pass  ]--+   +-----------------+        +----------+
```

## Results

The figures below come from one whole run, `signoff run signoff/cadmus_split.toml` inside
`bash .ci/run` on a clean clone (commit 7e3167d, 49 minutes on 8 cores; every figure equals that
of the work-tree run at 3f2b6e8), in which cs_swbank and cs_clkdrv are simulated from their
extracted layouts (capacitance only) with the rw_* estimate of the contact and bus resistance that such an extraction leaves out,
and the other three blocks as schematics, with the inductors as the Q = 10 model and the estimated
wire loads between blocks. The run covers the four corners, both band edges and centres, and the
12-sample mismatch run. Rows not yet met stand in `signoff/pending` with their figures.

| Row | Figure | Limit | Typical, low / high band centre | Worst | Worst at | Status |
|---|---|---|---|---|---|---|
| main_tt | smallest margin of a duplex run (job_db) | >= 0 dB | +0.10 / +0.81 dB | +0.10 dB | tt, low-band centre | met |
| main | smallest margin of a duplex run, every corner | >= 0 dB | +0.10 / +0.81 dB | -0.39 dB | ss_hot, low-band centre | pending |
| cl_low | ANT-to-RX conversion loss, low band | <= 7 dB | 6.90 dB | 7.73 dB | ss_hot, low band upper edge | pending |
| cl_high | ANT-to-RX conversion loss, high band | <= 8 dB | 7.19 dB | 7.80 dB | ss_hot, high band upper edge | met |
| il_low | TX-to-ANT insertion loss, low band | <= 7 dB | 6.02 dB | 6.99 dB | ss_hot, low band upper edge | met |
| il_high | TX-to-ANT insertion loss, high band | <= 8 dB | 5.92 dB | 6.73 dB | ss_hot, high band upper edge | met |
| iso | TX-to-RX isolation | >= 25 dB | 31.3 / 32.1 dB | 28.5 dB | ff_hot, low band lower edge | met |
| iso_mc | TX-to-RX isolation, high-band centre, 12 mismatch samples | >= 25 dB | | 27.8 dB | tt, sample 9 | met |
| rev | ANT-to-TX reverse transmission | <= -10 dB | -12.9 / -15.1 dB | -12.9 dB | tt, low-band centre | met |
| iip3_high | ANT-to-RX IIP3, high band, a lower bound (see below) | >= +3 dBm | +21.4 dBm (high) | +14.3 dBm | tt, high band upper edge | met |
| iip3_slope | slope of the IIP3 product between -25 and -15 dBm per tone | 3 +- 0.3 dB/dB | -0.40 dB/dB (high) | | tt, high-band centre | pending |
| startup | bench-clock cycles to the quadrature sequence | <= 20 | 7.2 (tt, worst point) | 9.5 | ss_cold, high band lower edge | met |
| p_clk | clock-path power, high band, tt | <= 16 mW | 15.2 mW (high) | 15.8 mW | tt, high band upper edge | met |
| switch_off | largest gate-to-channel voltage of an off switch, on the gate's plateau | <= 0.43 V | 0.52 / 0.60 V | 0.62 V | ff_hot, high band lower edge | pending |
| switch_on | smallest overdrive of an on switch at the TX crest, threshold at the channel's level | >= 0.4 V | 0.76 / 0.60 V | 0.35 V | ss_cold, high band lower edge | pending |
| switch_stress | largest voltage between two terminals of an RF-path nfet_01v8 | <= 1.98 V | 2.21 / 2.28 V | 2.46 V | ff_hot, high band lower edge | pending |
| rf_node_min | lowest RF-path node voltage | >= -0.3 V | -0.52 / -0.60 V | -0.60 V | ff_hot, high band lower edge | pending |
| iso_35 | isolation at band centre (stretch) | >= 35 dB | 31.3 / 32.1 dB | 29.8 dB | ss_cold, low-band centre | not met |
| nf | noise figure, a .noise estimate (stretch) | <= 6 dB | 11.7 / 6.5 dB | 17.0 dB | ss_cold, low-band centre | not met |
| model_cl | model against transistors, conversion loss at band centre, tt | <= 0.5 dB | 0.05 / 0.05 dB | 0.05 dB | tt, low-band centre | met |
| model_cl_low | worst model conversion loss over the low band, 5 MHz steps, tt | <= 7 dB | 7.17 dB | 7.17 dB | tt | pending |

At tt, high-band centre, the same duplex run on the schematic of every block (`signoff sim
signoff/cadmus_split.toml duplex --corner tt --at band=1 --at fpos=0 --samples 0 --schematic` at
commit 3f2b6e8) compares with the sign-off run as follows. The schematic switches carry the
symbol's nrd and nrs on top of the rw_* resistors, so that column counts about 0.87 ohm a path
twice and is pessimistic on loss by a few hundredths of a dB.

| Figure | Schematic | Extracted, with rw_* |
|---|---|---|
| Conversion loss | 7.06 dB | 7.19 dB |
| Insertion loss | 5.75 dB | 5.92 dB |
| Isolation | 32.9 dB | 32.1 dB |
| Clock-path power | 13.4 mW | 15.2 mW |

The switch rows tell the designer what TX at 0 dBm does to the devices. COM carries the TX tone
at about 0.6 V peak, so its trough forward-biases the switches' drain junctions by 0.5 to 0.6 V and
an on switch's gate sits up to 2.46 V above its channel, against the 1.98 V that an nfet_01v8 is
rated for. Those rows stay pending as a reliability limit of the present design (design notes,
"Network B"). The band switches reach 1.99 V, VDD plus the ripple on their gate lines.

The IIP3 figures are lower bounds. The third-order product lies below the floor that TX at 0 dBm
leaves in the simulation, so the slope row cannot be read yet (design notes, "The IIP3 bin held the
beat of the two tones"). The low-band noise figure rose from 6.2 dB (third build, clean-clone run at cc59680) to 11.7 dB at tt
with network B; this stretch row is an estimate, and its source has not been isolated by a run.

The model rows come from the real-number model in `model/` (see below), with its parameters from
block runs at tt in the same sign-off run; their transistor figures are the model benches' own
duplex runs. The model misses its low-band row because the macro itself misses 7 dB at the tt band
edges (7.20 and 7.01 dB). Its full-band sweeps in the datasheet were made on the third build's
network and have not been remade on network B.

The image at f0 - 40 MHz folds onto the same IF, and the macro does not reject it. TX also leaves
ANT at 2fM - f0 (f0 - 40 MHz), 10.9 dB (low band) and 9.7 dB (high band) below the wanted output in
the same run's duplex runs at tt, band centres (`img_dbc`), and 7.9 dB below it at worst, at ss_cold, upper high-band edge. TX at its
own frequency f0 + fM reaches ANT 10.2 dB (low band) and 12.0 dB (high band) below the wanted
output at tt, band centres (`txf_dbc`), and 8.6 dB below it at worst, at ff_hot, lower low-band
edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| ANT | inout | antenna, 50 ohm, 0 V DC |
| TX | input | transmit at f0 + fM, 50 ohm, 0 V DC, up to 0 dBm |
| RX | output | receive at the 20 MHz IF into 50 ohm, 12 to 32 mV DC (see below) |
| CLKP, CLKN | input | bench clock at 2 fM, 0 dBm into each pad's 50 ohm termination, 0 V DC |
| RANGE | input | CMOS, 0 selects the low band; the band-switch bias lines (148 kOhm) charge the banks for tens of microseconds after a change, which no bench measures |
| EN | input | CMOS, 0 powers the clock path down and opens every switch |
| ENO | output | the internal enable, buffered, drives 50 fF |
| VDD, VSS | supply | 1.62 to 1.98 V, all of the current drawn by the clock path |

The RX pin carries a DC level: 12.4 mV (low band) and 25.8 mV (high band) at tt, band centres, and
12.1 to 31.3 mV over the corners and band points, highest at ff_hot, as the duplex bench prints it (`rx_dc_mv`, design notes, "RX carries a DC
level"). Its source, injected channel charge or COM rectifying the TX swing, has not been isolated
by a run of its own.

For a radio team's schematics the macro has an xschem symbol, `cells/cadmus_split.sym`, whose pins
netlist in the order of the table above. Its SystemVerilog view is module `cadmus_split` in
`model/cadmus_split_macro.sv`, with the same pins around the complex-envelope model (ANT, TX and RX
as I and Q envelopes), where EN low or a stopped clock opens every switch.

## Running it

The macro needs ngspice 45, xschem, Magic, Icarus Verilog, the sky130A PDK under `PDK_ROOT`,
Python 3 with NumPy and pytest (matplotlib for the plots), make, and `signoff`, the project's
sign-off command. Set up and run the main job (one
duplex run of the whole macro at tt, high-band centre):

```
make netlist layout && make sim
```

`make layout` draws the two drawn blocks into `build/layout/` from their Magic scripts, and
`make layout-png` renders the pictures in `doc/`. `make audit` runs the loss audit (a duplex run at
the worst point of each band at ss_hot, with each corner factor set back to typical in turn) and
writes its tables to `build/audit/audit.rst`. `make -j4 crossed` runs the block testbenches and the
start-up bench at the crossed corners of `benches/crossed.toml` (fast and cold, fast and hot at low
supply, slow and cold at high supply, passives against transistors, and the skewed sf and fs
processes), outside the sign-off, and writes each bench's figures to `build/crossed/`. The target
fails while any row misses at a crossing, the rows set at tt alone included, and the design notes
("Crossed corners") say which misses those are.

The model is `model/cadmus_split.sv`, a conversion-matrix solution of the four switched paths in
Icarus Verilog, with `model/cadmus_split_sweep.sv` to sweep a band and
`model/cadmus_split_envelope.sv`, a complex-envelope view at one carrier for the radio team's own
simulations. `measure/model_bench.py` makes its parameter file from two block runs
(`benches/model_switch.sp` for the switch conductance, `benches/model_net.sp` for the networks)
and runs it. `make -j2 sweep` runs the model over both bands in 1 MHz steps at every corner, each
from its own block runs (the sweeps in `doc/` were made one process a run, an hour for a low-band
corner, before a run could split its points), and `make sweep-doc` writes `doc/model_sweep.rst` and the
sweep plots from it, marking the transistor points of the whole sign-off run in
`build/signoff/cadmus_split` (from `make check`), without which it stops.

There is no synthesised logic in this IP (RANGE and EN are pins), so there is no logic bench and no
OpenROAD flow.

Run the tests and the whole sign-off:

```
make check
```

`make check` draws the layouts, runs the measurement tests and then `signoff run` on each
configuration in `signoff/`: `cadmus_split.toml` for the whole macro, and `cs_swbank.toml` and
`cs_clkdrv.toml` for the drawn blocks on their own (DRC, LVS and one row each on the extracted block).
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints. A full run takes about
50 minutes on 8 cores with both drawn blocks extracted (49 minutes for `bash .ci/run` on a clean
clone at 7e3167d).

## Files

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics and symbols, the inductor symbol, the scripts behind the free choices of `cs_qnet` (network B: `cs_qnet_design.py`, `cs_qnet_sweep.py`), and the driver sizing sweep `cs_clkdrv_sweep.py` |
| `cells/cadmus_split.sym` | the xschem symbol of the whole macro, for the level above |
| `spice/` | the top cell `cadmus_split` with its wire loads, and the inductor model `ind_q10` |
| `benches/` | ngspice testbenches: `duplex`, `iip3`, `startup`, `nf` on the whole macro, one for each block, the model's two parameter benches, the crossed corners (`crossed.toml`) and the model sweeps (`sweep.toml`); the generated `qnet_bias.ic` and `qnet_probe.inc` (`make qnet-bias qnet-probe`) follow the cs_qnet netlist |
| `measure/` | the DFT and sequence code behind the whole-macro benches, the switch voltage and stress figures (`duplex.py`, `rfpath.py`), the IIP3 slope check, the loss audit and the model bench with its parameter code, with their tests |
| `measure/tests/test_symbol.py` | netlists the symbol test with xschem and compares its pins with the top cell's subckt |
| `measure/tests/test_macro_model.py` | runs the pin-level model's testbench in Icarus on a synthetic parameter file a band |
| `model/` | the real-number SystemVerilog model, its band sweep and its complex-envelope view |
| `model/cadmus_split_macro.sv` | module `cadmus_split`, the envelope view behind the macro's pins |
| `layout/` | Magic Tcl scripts that draw `cs_swbank` and `cs_clkdrv`, the estimate of the switch bank's contact and bus resistance (`cs_swbank_rw.py`, the top cell's rw_*), and the PNG renderer |
| `build/layout/` | the GDS and the LEF abstract of each drawn block, from `make layout` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy of the project |
| `tests/cases/` | test inputs written for the project (the envelope view's testbench) |
| `tests/cases/cadmus_split_symbol.sch` | the macro's symbol placed with a net of its own on every pin |
| `tests/cases/macro_tb.sv` | the pin-level model's testbench |
| `doc/` | the datasheet, design notes, the design review table, the model sweeps and the plots with their generators in `doc/plots/` |

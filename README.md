# cadmus-split

cadmus-split is a SKY130 full-duplex antenna interface hard macro for a sub-GHz radio. Transmit and
receive share one antenna on the same carrier f0. Four nfet switches, driven by 25 % quadrature
phases at fM = f0 - 20 MHz, join a common node COM to an LC quadrature network at the antenna. The
network lags each path by a further 90 degrees, so the conversion keeps only the lower sideband in
either direction of flow: TX at f0 + fM leaves ANT at f0, and a signal at ANT at f0 reaches RX at
the 20 MHz IF. TX and RX never share a frequency on the chip, and a diplexer at COM separates them.
RANGE selects the band at the antenna: 400 to 480 MHz, or 860 to 960 MHz.

```
 CLKP/CLKN (2 fM) --> cs_div2 --P0..P3--> cs_clkdrv --G0..G3--+
 EN --------------->  (ENO)                                   |
                                                     +--------v--------+        +----------+
 TX (f0 + fM) <--+                                   |    cs_swbank    |--B0..3-| cs_qnet  |--> ANT (f0)
                 +--[ cs_diplex: TX high-pass ]--COM-|  4 x nfet_01v8  |        | RANGE    |
 RX (20 MHz) <---+--[ cs_diplex: RX low-pass  ]      +-----------------+        +----------+
```

## Results

The figures below are schematic simulations of the whole macro (every block as transistors,
inductors as the Q = 10 model, estimated wire loads) from the run `signoff run
signoff/cadmus_split.toml`. That run covers the four corners, both band edges and the 12-sample
mismatch run. Rows not yet met stand in `signoff/pending` with their figures.

| Row | Figure | Limit | Typical, low / high band centre | Worst | Worst at | Status |
|---|---|---|---|---|---|---|
| main_tt | smallest margin of a duplex run (job_db) | >= 0 dB | 0.59 / 0.66 dB | 0.59 dB | tt, low-band centre | met |
| main | smallest margin of a duplex run, every corner | >= 0 dB | 0.59 / 0.66 dB | -1.50 dB | ss_hot, high-band centre | pending |
| cl_low | ANT-to-RX conversion loss, low band | <= 7 dB | 6.41 dB | 8.28 dB | ss_hot, low band upper edge | pending |
| cl_high | ANT-to-RX conversion loss, high band | <= 8 dB | 7.34 dB | 9.50 dB | ss_hot, high-band centre | pending |
| il_low | TX-to-ANT insertion loss, low band | <= 7 dB | 5.97 dB | 7.50 dB | ss_hot, low band upper edge | pending |
| il_high | TX-to-ANT insertion loss, high band | <= 8 dB | 6.86 dB | 9.92 dB | ss_hot, high band upper edge | pending |
| iso | TX-to-RX isolation | >= 25 dB | 26.5 / 33.0 dB | 21.9 dB | ss_cold, low band upper edge | pending |
| iso_mc | TX-to-RX isolation, high-band centre, 12 mismatch samples | >= 25 dB | | 28.6 dB | tt, sample 11 | met |
| rev | ANT-to-TX reverse transmission | <= -10 dB | -14.3 / -16.0 dB | -13.0 dB | ff_hot, low band lower edge | met |
| iip3_high | ANT-to-RX IIP3, high band, a lower bound (see below) | >= +3 dBm | +6.1 dBm (high) | +2.9 dBm | ss_cold, high band upper edge | pending |
| startup | bench-clock cycles to the quadrature sequence | <= 20 | 7.3 (tt, worst point) | 10.8 | ss_cold, high band upper edge | met |
| p_clk | clock-path power, high band, tt | <= 16 mW | 12.7 mW (high) | 13.1 mW | tt, high band upper edge | met |
| iso_35 | isolation at band centre (stretch) | >= 35 dB | 26.5 / 33.0 dB | 24.7 dB | ss_cold, low-band centre | not met |
| nf | noise figure, a .noise estimate (stretch) | <= 6 dB | 6.3 / 7.7 dB | 10.3 dB | ss_hot, high-band centre | not met |
| model_cl | model against transistors | <= 0.5 dB | | | | model not built |

All figures come from the schematic. Nothing is extracted yet, and there is no model yet. The
IIP3 figure is a lower bound, because the 5 MHz bin that it reads still follows the tones 1:1 rather
than 3:1 (design notes, "The 5 MHz bin does not follow a third-order slope").

The image at f0 - 40 MHz folds onto the same IF, and the macro does not reject it. TX also leaves
ANT at 2 fM - f0 (f0 - 40 MHz), 10.2 dB (high band) and 12.1 dB (low band) below the wanted output
in the same run's duplex runs at tt (`img_dbc`).

## Ports

| Port | Direction | Description |
|---|---|---|
| ANT | inout | antenna, 50 ohm, 0 V DC |
| TX | input | transmit at f0 + fM, 50 ohm, 0 V DC, up to 0 dBm |
| RX | output | receive at the 20 MHz IF into 50 ohm, 0 V DC |
| CLKP, CLKN | input | bench clock at 2 fM, 0 dBm into each pad's 50 ohm termination, 0 V DC |
| RANGE | input | CMOS, 0 selects the low band |
| EN | input | CMOS, 0 powers the clock path down and opens every switch |
| ENO | output | the internal enable, buffered, drives 50 fF |
| VDD, VSS | supply | 1.62 to 1.98 V, all of the current drawn by the clock path |

In the duplex runs at tt the RX pin carries 11.5 mV (low band) and 21.9 mV (high band) of DC,
against the 0 V DC of the port table (design notes, "RX carries a DC level").

## Running it

The macro needs ngspice 45, xschem, Magic, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy
and pytest, make, and `signoff`, the project's sign-off command. Set up and run the main job (one
duplex run of the whole macro at tt, high-band centre):

```
make netlist layout && make sim
```

`make layout` draws the two drawn blocks into `build/layout/` from their Magic scripts, and
`make layout-png` renders the pictures in `doc/`. `make audit` runs the loss audit (a duplex run at
the worst point of each band at ss_hot, with each corner factor set back to typical in turn) and
writes its tables to `build/audit/audit.rst`. There is no synthesised logic in this IP (RANGE and EN
are pins), so there is no logic bench and no OpenROAD flow.

Run the tests and the whole sign-off:

```
make check
```

`make check` draws the layouts, runs the measurement tests and then `signoff run` on each
configuration in `signoff/`: `cadmus_split.toml` for the whole macro, and `cs_swbank.toml` and
`cs_clkdrv.toml` for the drawn blocks on their own (DRC, LVS and one row each on the extracted block).
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints. A full run takes about
30 minutes on 8 cores.

## Files

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics and symbols, the inductor symbol, and the scripts behind the free choices of `cs_qnet` (`cs_qnet_design.py`, `cs_qnet_sweep.py`) |
| `spice/` | the top cell `cadmus_split` with its wire loads, and the inductor model `ind_q10` |
| `benches/` | ngspice testbenches: `duplex`, `iip3`, `startup`, `nf` on the whole macro, and one for each block |
| `measure/` | the DFT and sequence code behind the whole-macro benches, the IIP3 slope check and the loss audit, with their tests |
| `layout/` | Magic Tcl scripts that draw `cs_swbank` and `cs_clkdrv`, and the PNG renderer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy of the project |
| `doc/` | design notes, the design review table and the layout pictures |

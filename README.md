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

Schematic simulations of the whole macro (every block as transistors, inductors as the Q = 10
model, estimated wire loads), from `signoff run signoff/cadmus_split.toml`. Corners, band edges and
the mismatch run are all simulated in that run; rows not yet met stand in `signoff/pending` with
their figures.

RESULTS_TABLE

The image at f0 - 40 MHz folds onto the same IF, and the macro does not reject it. TX also leaves
ANT at 2 fM - f0 (f0 - 40 MHz), IMG_TEXT below the wanted output at typical.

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
| VDD, VSS | supply | 1.62 to 1.98 V; all supply current is clock path |

## Running it

The macro needs ngspice 45, xschem, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy and
pytest, make, and `signoff`, the project's sign-off command. Set up and run the main job (one duplex
run of the whole macro at tt, high-band centre):

```
make netlist && make sim
```

Run the tests and the whole sign-off:

```
make check
```

`make check` runs the measurement tests and then `signoff run` on each configuration in `signoff/`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints. A full run takes about
30 minutes on 8 cores.

## Files

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics and symbols, the inductor symbol, and the script that draws `cs_qnet` |
| `spice/` | the top cell `cadmus_split` with its wire loads, and the inductor model `ind_q10` |
| `benches/` | ngspice testbenches: `duplex`, `iip3`, `startup`, `nf` on the whole macro, and one for each block |
| `measure/` | the DFT and sequence code behind the whole-macro benches, with its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

cadmus-split datasheet
======================

cadmus-split is a SKY130 hard macro that lets a sub-GHz radio transmit and receive on one antenna at
the same carrier f0. Four nfet_01v8 switches, driven by 25 % quadrature phases at fM = f0 - 20 MHz,
join a common node COM to a lumped LC quadrature network at the antenna. The conversion keeps only
the lower sideband in either direction of flow, so TX at f0 + fM leaves ANT at f0, and a signal at
ANT at f0 reaches RX at the 20 MHz IF. TX and RX never share a frequency on the chip, and a diplexer
at COM separates them. RANGE selects the band at ANT, 400 to 480 MHz or 860 to 960 MHz.

The RF path is passive. All of the supply current goes to the clock path, which divides a
differential bench clock at 2fM by two and drives the four switch gates. The inductors are lumped
models with a Q of 10 and stay outside the drawn core.

Block diagram
-------------

::

                  +---------+  P0..P3   +-----------+  G0..G3
   CLKP, CLKN --->| cs_div2 |---------->| cs_clkdrv |------------+
   (2 fM)         |         |           +-----------+            |
   EN ----------->|         |---> ENO                            v
                  +---------+                             +-------------+  B0..B3  +---------+
                   cs_diplex                              |  cs_swbank  |----------| cs_qnet |---- ANT (f0)
   TX (f0 + fM) ---[ TX high-pass ]---+                   | 4 x nfet    |----------|         |
                                      +------- COM -------|             |          +---------+
   RX (20 MHz) <---[ RX low-pass  ]---+                   +-------------+               |
                                                                                      RANGE

cs_swbank and cs_clkdrv are drawn in Magic. cs_div2, cs_qnet and cs_diplex are xschem schematics,
and the top cell ``cadmus_split`` is SPICE with estimated wire loads between the blocks.

Frequency plan
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * -
     - Low band (RANGE = 0)
     - High band (RANGE = 1)
   * - f0 at ANT (lower edge, centre, upper edge)
     - 400, 440, 480 MHz
     - 860, 910, 960 MHz
   * - fM = f0 - 20 MHz
     - 380 to 460 MHz
     - 840 to 940 MHz
   * - Bench clock at 2fM
     - 760 to 920 MHz
     - 1680 to 1880 MHz
   * - TX at f0 + fM
     - 780 to 940 MHz
     - 1700 to 1900 MHz
   * - RX image at ANT, and TX image at ANT (f0 - 40 MHz)
     - 360 to 440 MHz
     - 820 to 920 MHz
   * - RX
     - 20 MHz
     - 20 MHz

The IF is f0 - fM, and fM is half the bench clock, so the clock sets the IF. An error of 1 MHz in
the clock moves the IF by 0.5 MHz.

Ports
-----

The ports are listed in the order of the subcircuit ``cadmus_split`` in
``spice/cadmus_split.spice``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ANT
     - inout
     - antenna, 50 ohm, 0 V DC
   * - TX
     - input
     - transmit at f0 + fM, 50 ohm, 0 V DC, up to 0 dBm
   * - RX
     - output
     - receive at the 20 MHz IF into 50 ohm, with a DC level of 12 to 32 mV (see "RX DC level")
   * - CLKP, CLKN
     - input
     - bench clock at 2fM, a 0 dBm sine into each side's 50 ohm pad termination to VSS (0.32 V
       amplitude), CLKN in antiphase with CLKP, 0 V DC
   * - RANGE
     - input
     - CMOS, 0 selects the low band
   * - EN
     - input
     - CMOS, 0 powers the clock path down and opens every switch
   * - ENO
     - output
     - the internal enable, buffered, drives 50 fF
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, all of the current drawn by the clock path

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V, 1.8 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Bench clock
     - sine at 2fM, 0 dBm from a 50 ohm source into each side's 50 ohm pad termination, CLKP and
       CLKN in antiphase
   * - TX
     - up to 0 dBm at f0 + fM from 50 ohm. Every binding row is run with TX at 0 dBm, where the path
       switches exceed their 1.98 V rating (see "Device voltages at TX = 0 dBm").
   * - ANT, RX
     - 50 ohm. The duplex testbench drives ANT with -30 dBm at f0.
   * - ENO load
     - 50 fF

The sign-off runs four corners, each with the inductors as the Q = 10 model.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Electrical characteristics
--------------------------

Every figure in the tables below comes from one whole run, ``signoff run`` on each configuration in
``signoff/`` inside ``bash .ci/run`` on a clean clone at commit 7e3167d, 49 minutes on 8 cores.
The commits after it change only documents. The same run in the work tree gave every figure the
same. The Netlist column says which cells each testbench ran extracted (capacitance only, from the
Magic layouts, with the rw_* estimate of their contact and bus resistance in the top cell) and
which as schematics. The rows model_cl and model_cl_low come from the model benches of the same
run: the model with parameters from block runs at tt, compared with a duplex run of its own at band
centre, and swept over the low band in 5 MHz steps.

Typical is tt at band centre, written low / high where a row covers both bands. A row run only at
the band edges gives its worst tt point, marked "worst edge", and a mismatch row has no typical
figure. Min and Max are taken over tt, ss_hot, ss_cold and ff_hot and every band point of the row,
or over the 12 fixed-seed samples of a mismatch row. Worst at names the point nearest to failing.
A stretch row is printed and gates nothing. "pending" means that the row misses and stands in
``signoff/pending`` (see "Open rows").

The tables were made with ``python3 doc/plots/datasheet_table.py build/signoff`` in that clone after
its run. The script reads each configuration's ``report.json`` and ``spec/values.csv`` and the
netlists of its run folders, and takes the limits from the configurations in ``signoff/``.

.. The tables from here to the matching end comment are generated by
   python3 doc/plots/datasheet_table.py build/signoff, on the report folder of the clean-clone run
   at commit 7e3167d. Change the script and regenerate them rather than editing them.

.. list-table:: Whole macro
   :header-rows: 1
   :widths: 12 30 10 7 10 7 22 12 6

   * - Row
     - Figure
     - Limit
     - Min
     - Typical
     - Max
     - Worst at
     - Status
     - Netlist
   * - main_tt
     - smallest margin of a duplex run (job_db), tt
     - >= 0 dB
     - 0.10
     - 0.10 / 0.81
     - 0.81
     - tt, low-band centre
     - met
     - mixed (a)
   * - main
     - smallest margin of a duplex run (job_db), every corner
     - >= 0 dB
     - -0.39
     - 0.10 / 0.81
     - 0.81
     - ss_hot, low-band centre
     - pending
     - mixed (a)
   * - cl_low
     - ANT-to-RX conversion loss, low band
     - <= 7 dB
     - 6.88
     - 6.90
     - 7.73
     - ss_hot, low band upper edge
     - pending
     - mixed (a)
   * - cl_high
     - ANT-to-RX conversion loss, high band
     - <= 8 dB
     - 7.12
     - 7.19
     - 7.80
     - ss_hot, high band upper edge
     - met
     - mixed (a)
   * - il_low
     - TX-to-ANT insertion loss, low band
     - <= 7 dB
     - 5.95
     - 6.02
     - 6.99
     - ss_hot, low band upper edge
     - met
     - mixed (a)
   * - il_high
     - TX-to-ANT insertion loss, high band
     - <= 8 dB
     - 5.88
     - 5.92
     - 6.73
     - ss_hot, high band upper edge
     - met
     - mixed (a)
   * - iso
     - TX-to-RX isolation
     - >= 25 dB
     - 28.5
     - 31.3 / 32.1
     - 36.5
     - ff_hot, low band lower edge
     - met
     - mixed (a)
   * - iso_mc
     - TX-to-RX isolation, high-band centre, mismatch samples
     - >= 25 dB
     - 27.8
     -
     - 37.5
     - tt, high-band centre, sample 9 (12 samples)
     - met
     - mixed (a)
   * - rev
     - ANT-to-TX reverse transmission
     - <= -10 dB
     - -17.7
     - -12.9 / -15.1
     - -12.9
     - tt, low-band centre
     - met
     - mixed (a)
   * - iip3_high
     - ANT-to-RX IIP3, high band, a lower bound
     - >= 3 dBm
     - +14.3
     - +21.4
     - +21.4
     - tt, high band upper edge
     - met
     - mixed (a)
   * - startup
     - bench-clock cycles to the quadrature sequence
     - <= 20 cycles
     - 3.32
     - 7.22 (worst edge)
     - 9.51
     - ss_cold, high band lower edge
     - met
     - mixed (a)
   * - p_clk
     - clock-path power, high band, tt
     - <= 16 mW
     - 14.6
     - 15.2
     - 15.8
     - tt, high band upper edge
     - met
     - mixed (a)
   * - model_cl
     - model against transistors, conversion loss
     - <= 0.5 dB
     - 0.05
     - 0.05 / 0.05
     - 0.05
     - tt, low band
     - met
     - mixed (a)
   * - iso_35
     - isolation at band centre (stretch)
     - >= 35 dB
     - 29.8
     - 31.3 / 32.1
     - 34.5
     - ss_cold, low-band centre
     - not met (stretch)
     - mixed (a)
   * - nf
     - noise figure, a .noise estimate (stretch)
     - <= 6 dB
     - 5.99
     - 11.7 / 6.49
     - 17.0
     - ss_cold, low-band centre
     - not met (stretch)
     - mixed (a)
   * - iip3_slope
     - slope of the IIP3 product, -25 to -15 dBm per tone
     - 2.7 to 3.3 dB/dB
     - -0.40
     - -0.40
     - -0.40
     - tt, high-band centre
     - pending
     - mixed (a)
   * - switch_off
     - largest gate-to-channel voltage of an off switch
     - <= 0.43 V
     - 0.48
     - 0.52 / 0.60
     - 0.62
     - ff_hot, high band lower edge
     - pending
     - mixed (a)
   * - switch_on
     - smallest overdrive of an on switch at the TX crest
     - >= 0.4 V
     - 0.35
     - 0.76 / 0.60
     - 1.03
     - ss_cold, high band lower edge
     - pending
     - mixed (a)
   * - switch_stress
     - largest voltage between two terminals of an RF-path nfet_01v8
     - <= 1.98 V
     - 2.01
     - 2.21 / 2.28
     - 2.46
     - ff_hot, high band lower edge
     - pending
     - mixed (a)
   * - rf_node_min
     - lowest RF-path node voltage
     - >= -0.3 V
     - -0.60
     - -0.52 / -0.59
     - -0.49
     - ff_hot, high band lower edge
     - pending
     - mixed (a)
   * - switch_vth
     - switch finger threshold at 100 nA W/L
     - >= 0.53 V
     - 0.53
     -
     - 0.53
     - ff_hot
     - met
     - device
   * - model_cl_low
     - model conversion loss over the low band, worst of 5 MHz steps
     - <= 7 dB
     - 7.17
     - 7.17
     - 7.17
     - tt, low band
     - pending
     - mixed (a)

.. list-table:: Blocks inside the whole-macro configuration
   :header-rows: 1
   :widths: 12 30 10 7 10 7 22 12 6

   * - Row
     - Figure
     - Limit
     - Min
     - Typical
     - Max
     - Worst at
     - Status
     - Netlist
   * - diplex_tx_loss
     - TX high-pass arm dissipation, 780 to 1900 MHz
     - <= 0.5 dB
     - 0.36
     - 0.36
     - 0.36
     - tt, high-band centre
     - met
     - schematic
   * - diplex_rx_loss
     - RX low-pass loss at the IF
     - <= 0.5 dB
     - 0.17
     - 0.17
     - 0.17
     - ss_hot, high-band centre
     - met
     - schematic
   * - diplex_rx_rejection
     - RX rejection of fM, 380 to 940 MHz
     - >= 30 dB
     - 36.8
     - 38.4
     - 39.7
     - ff_hot, high-band centre
     - met
     - schematic
   * - div2_power
     - divider power, 1880 MHz clock
     - <= 6 mW
     - 6.52
     - 6.52
     - 6.52
     - tt, high band upper edge
     - pending
     - schematic
   * - div2_gap_min
     - P gap at VDD/2, smallest of four
     - >= 50 ps
     - 56.3
     - 59.5 (worst edge)
     - 67.5
     - ff_hot, high band upper edge
     - met
     - schematic
   * - div2_gap_max
     - P gap at VDD/2, largest of four
     - <= 90 ps
     - 56.4
     - 59.8 (worst edge)
     - 67.7
     - ss_cold, low band lower edge
     - met
     - schematic
   * - div2_width
     - P width spread, % of the fM period
     - <= 1 %
     - 0.0039
     - 0.0074 (worst edge)
     - 0.02
     - ss_cold, high band lower edge
     - met
     - schematic
   * - div2_width_top
     - P width spread, 1880 MHz clock
     - <= 2 ps
     - 0.08
     - 0.08
     - 0.18
     - ss_cold, high band upper edge
     - met
     - schematic
   * - div2_phase
     - P edge spacing error, % of the period
     - <= 1 %
     - 0.0023
     - 0.006 (worst edge)
     - 0.02
     - ss_cold, high band lower edge
     - met
     - schematic
   * - clkdrv_power
     - driver power, fM = 940 MHz
     - <= 8 mW
     - 9.18
     - 9.18
     - 9.18
     - tt, high band upper edge
     - pending
     - extracted
   * - clkdrv_dead_min
     - G dead time at 0.15 V, smallest of four
     - >= 10 ps
     - 4.36
     - 16.4 (worst edge)
     - 16.5
     - ss_hot, low band upper edge
     - pending
     - extracted
   * - clkdrv_dead_max
     - G dead time at 0.15 V, largest of four
     - <= 40 ps
     - 4.82
     - 16.8 (worst edge)
     - 16.8
     - tt, high band upper edge
     - met
     - extracted
   * - clkdrv_settle
     - driver node settling, % of VDD
     - <= 1 %
     - 0
     - 0
     - 0.54
     - ss_hot, high band upper edge
     - met
     - extracted
   * - clkdrv_rise
     - G rise time, 10 to 90 %
     - <= 50 ps
     - 54.7
     - 54.7
     - 54.7
     - tt, high band upper edge
     - pending
     - extracted
   * - clkdrv_fall
     - G fall time, 90 to 10 %
     - <= 50 ps
     - 50.5
     - 50.5
     - 50.5
     - tt, high band upper edge
     - pending
     - extracted
   * - clkdrv_width_spread
     - width spread added by the drivers, mismatch samples
     - <= 4.5 ps
     - 0.94
     -
     - 4.25
     - tt, high-band centre, sample 12 (12 samples)
     - met
     - extracted
   * - clkdrv_skew_spread
     - P-to-G delay spread, mismatch samples
     - <= 4.5 ps
     - 0.83
     -
     - 2.52
     - tt, high-band centre, sample 2 (12 samples)
     - met
     - extracted
   * - swbank_ron
     - switch on-resistance with the layout resistance, worst of four
     - <= 6 ohm
     - 7.10
     - 7.11
     - 9.04
     - ss_hot
     - pending
     - extracted
   * - swbank_spread
     - on-resistance spread, mismatch samples
     - <= 1 %
     - 2.71
     -
     - 3.05
     - tt, sample 12 (12 samples)
     - pending
     - extracted
   * - qnet_loss
     - network loss, forward sequence
     - <= 1.5 dB
     - 1.49
     - 1.81 / 1.50
     - 2.09
     - ff_hot, low band lower edge
     - pending
     - schematic
   * - qnet_loss_spread
     - spread of the branch shares of ANT
     - <= 0.3 dB
     - 0.95
     - 2.62 / 2.36
     - 6.26
     - ss_cold, low band upper edge
     - pending
     - schematic
   * - qnet_phase
     - branch phase error
     - <= 10 deg
     - 1.27
     - 22.8 / 1.27
     - 38.9
     - ff_hot, low band lower edge
     - pending
     - schematic
   * - qnet_ports
     - port admittance spread, forward sequence
     - <= 10 %
     - 11.8
     - 12.7 / 14.7
     - 40.0
     - ff_hot, high band lower edge
     - pending
     - schematic
   * - qnet_mode_rl
     - converted-mode return loss over the band
     - >= 23 dB
     - 25.1
     - 32.3 / 29.6
     - 32.3
     - ff_hot, low-band centre
     - met
     - schematic
   * - qnet_mode_rl_img
     - converted-mode return loss at the image
     - >= 15 dB
     - 21.4
     - 24.3 / 29.1
     - 31.5
     - ff_hot, low-band centre
     - met
     - schematic

.. list-table:: Drawn blocks, each in its own configuration
   :header-rows: 1
   :widths: 12 30 10 7 10 7 22 12 6

   * - Row
     - Figure
     - Limit
     - Min
     - Typical
     - Max
     - Worst at
     - Status
     - Netlist
   * - dead_min
     - G dead time at 0.15 V, upper high-band edge, smallest of four
     - >= 10 ps
     - 14.8
     - 22.5
     - 22.5
     - ss_hot, high band upper edge
     - met
     - mixed (b)
   * - ron
     - switch on-resistance with the layout resistance, worst of four
     - <= 6 ohm
     - 7.10
     - 7.11
     - 9.04
     - ss_hot
     - pending
     - extracted

Netlist column, the cells of each testbench's runs:

- device: kit devices alone, no cell (vth)
- extracted: cs_clkdrv and cs_swbank extracted (clkdrv)
- extracted: cs_swbank extracted (swbank, swbank in the cs_swbank configuration)
- mixed (a): cs_clkdrv and cs_swbank extracted, with cs_diplex, cs_div2 and cs_qnet as schematics (duplex, iip3, iip3_slope, model, model_band, nf, startup)
- mixed (b): cs_clkdrv extracted, with cs_swbank as a schematic (clkdrv in the cs_clkdrv configuration)
- schematic: cs_diplex as a schematic (diplex)
- schematic: cs_div2 as a schematic (div2)
- schematic: cs_qnet as a schematic (qnet)

.. End of the generated tables.

The whole-macro figures are from the extracted switch bank and drivers, with the rw_* estimate of
the contact and bus resistance that the capacitance-only extraction leaves out in the top cell, and
the other three blocks as schematics. The same duplex run at tt, high-band centre, with every block
as a schematic (``signoff sim signoff/cadmus_split.toml duplex --corner tt --at band=1 --at fpos=0
--samples 0 --schematic --out build/schem_tt``, run with the files of commit 3f2b6e8) compares as
follows. The schematic switches carry the symbol's nrd and nrs on top of the rw_* resistors, so that
column counts about 0.87 ohm a path twice.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, tt, high-band centre
     - Schematic
     - Drivers and switch bank extracted
   * - Conversion loss
     - 7.06 dB
     - 7.19 dB
   * - Insertion loss
     - 5.75 dB
     - 5.92 dB
   * - Isolation
     - 32.9 dB
     - 32.1 dB
   * - Clock-path power
     - 13.4 mW
     - 15.2 mW
   * - TX at f0 + fM at ANT (txf_dbc)
     - -12.6 dBc
     - -12.0 dBc

The IIP3 figures are lower bounds. The third-order product lies below the floor that TX at 0 dBm
leaves in the simulation, so iip3_slope reads that floor, not a slope (design notes, "The IIP3 bin
held the beat of the two tones").

Clock-path power is held to 16 mW at tt alone. The duplex runs of the same run print it at every
corner: 6.3 to 13.6 mW in the low band and 10.7 to 21.1 mW in the high band, highest at ff_hot,
upper high-band edge, at 1.98 V. The band-switch bias lines add about 5 uA from VDD.

Notes for the radio
-------------------

Figures in this section are from the duplex runs of the run above (cs_swbank and cs_clkdrv
extracted, the other blocks as schematics) unless another run is named.

Image
~~~~~

A signal at ANT at f0 - 40 MHz converts onto the same 20 MHz IF as the wanted one, and the macro
does not reject it. Both sides of fM reach the one real IF port. The image lies inside the band
whenever f0 is at least 40 MHz above the lower band edge, so a channel 40 MHz below the wanted one
is received on top of it. Any rejection of the image must come from outside the macro. No
testbench measures the conversion loss of the image.

TX emissions at ANT
~~~~~~~~~~~~~~~~~~~

With TX at 0 dBm, ANT carries the wanted output at f0 and two further tones that the radio must
allow for. Both are given relative to the wanted output at ANT.

.. list-table::
   :header-rows: 1
   :widths: 24 14 30 32

   * - Tone at ANT
     - Figure
     - tt, low / high band centre
     - Range, run
   * - TX image at 2fM - f0 (f0 - 40 MHz)
     - ``img_dbc``
     - -10.9 / -9.7 dBc (-16.9 / -15.7 dBm)
     - -12.3 to -7.9 dBc over the corners and band points, worst at ss_cold, upper high-band
       edge. From the run of the electrical table.
   * - TX at its own frequency f0 + fM
     - ``txf_dbc``
     - -10.2 / -12.0 dBc (-16.2 / -17.9 dBm)
     - -13.1 to -8.6 dBc over the corners and band points, worst at ff_hot, lower low-band edge.
       From the run of the electrical table.

The TX image is the k = -3 product of the four paths. It falls on the RX image frequency, so it is
inside the band whenever f0 is at least 40 MHz above the lower band edge. The tone at f0 + fM is TX
that reaches ANT without conversion.

With network B, TX at its own frequency reaches ANT 10.2 and 12.0 dB below the wanted output at
tt (10.9 and 13.8 dB with the third build's network), and 8.6 dB below it at worst. Other
products at ANT, such as f0 + 2fM, are not measured by the transistor runs. The
model gives both tones over the whole of each band (see "Full-band sweeps").

RX DC level
~~~~~~~~~~~

RX carries a DC level into its 50 ohm load (``rx_dc_mv``, the mean RX voltage of the duplex window).
It reads 12.4 mV in the low band and 25.8 mV in the high band at tt, band centres, and 12.1 to
31.3 mV over the corners and band points, highest at ff_hot. A DC block at the
20 MHz IF would need nanofarads of MIM, so the macro has none, and the receiver must tolerate the
level or block it. Its source has not been isolated by a run of its own (design notes, "RX carries a
DC level").

Device voltages at TX = 0 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

TX at 0 dBm puts about 0.6 V of its tone on COM, and an on switch's channel follows it. Every duplex
run prints the largest voltage between two terminals of an RF-path nfet_01v8 (``vterm_max_v``) and
the lowest RF-path node voltage (``vnode_min_v``), and these stand as a reliability limit of the
present design:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - Run of the electrical table
   * - Largest voltage between two terminals of a path switch (gate to COM)
     - 1.98 V
     - 2.21 / 2.28 V at tt, band centres; 2.46 V at ff_hot, high band lower edge
   * - Largest voltage across a band switch (gate to body)
     - 1.98 V
     - 1.99 V at ff_hot (VDD plus about 10 mV of ripple on the RANGE lines)
   * - Lowest RF-path node (COM)
     - -0.3 V
     - -0.52 / -0.60 V at tt, band centres; -0.60 V at ff_hot

An on switch's gate sits at VDD plus up to 0.18 V of coupling overshoot while its channel reaches
COM's trough, and COM's trough forward-biases the switches' drain junctions to the substrate. Both
scale with the TX swing at COM. The macro has no figure yet for the TX level at which both rows
hold, or for the level that it takes while EN is low or the clock is stopped.

Bench clock
~~~~~~~~~~~

Every run uses a differential sine at 2fM, 0 dBm from a 50 ohm source into each side's 50 ohm pad
termination to VSS (0.32 V amplitude at the pad), with CLKN in antiphase with CLKP. No other clock
level, duty cycle, amplitude imbalance or phase imbalance has been run, so this is the level that
the figures hold for. The clock is coupled into the divider through about 0.5 pF, and the pins sit
at 0 V DC.

The clock frequency fixes the IF and the frequency at which TX leaves ANT, so it must be set to
2(f0 - 20 MHz) for the wanted channel. The divider may start in either of two states 180 degrees
apart, which keeps the phase sequence in order (cadmus-split architecture, Blocks). The phase of RX
and of the TX output at ANT against the bench clock can therefore differ by 180 degrees from one
power-up or EN cycle to the next. No run checks which state is taken.

The quadrature sequence appears at the switch gates within 3.3 to 9.5 bench-clock cycles of the
start of a 2 ns supply ramp, and within 2.3 to 7.5 cycles of EN rising (startup testbench, every
corner, both bands, both band edges). With EN low and the clock running, the divider alone draws
0.5 to 4.6 uA in the div2 testbench (schematic, ``i_off_ua``). The current of the whole macro with
EN low is not measured.

Noise figure
~~~~~~~~~~~~

The noise figure is a .noise estimate, not a measurement of the switching circuit. ngspice has no
periodic noise analysis, and its devices are silent in transient. The nf testbench runs .noise on
the RF path with every switch held on, takes the output noise density at RX at the IF, and divides
it by the conversion gain of a short transient run of the whole macro in the same deck. Noise folded
from the harmonics of fM and the noise of the clock path are not in it. The estimate reads 11.7 dB
(low band) and 6.5 dB (high band) at tt, band centres, and 6.0 to 17.0 dB over the corners, worst
at ss_cold in the low band, so the 6 dB stretch row is not met. With the third build's network it
read 6.2 and 7.1 dB at tt. The low band's rise came with network B and its band-switch bias, and no
run has yet isolated its source.

Start-up
--------

.. image:: startup.png
   :alt: VDD, EN and the four switch gates at power-up, tt, upper high-band edge

The plot shows VDD, EN and the gates G0 to G3 from the start of the supply ramp at tt, upper
high-band edge (bench clock 1.88 GHz), the slowest of the startup row's points at tt. The dotted
line marks the first of four correct fM periods, 7.2 bench-clock cycles after the ramp starts. The
startup testbench saves only the gates, so VDD and EN are drawn from its sources, which ramp
together to VDD in 2 ns. ``make startup-png`` made the plot. It runs ``signoff sim
signoff/cadmus_split.toml startup --corner tt --at band=1 --at fpos=1 --samples 0 --out
build/startup_plot`` (cs_swbank and cs_clkdrv extracted, the other blocks as schematics) and then
``doc/plots/startup.py`` on that run folder, which needs matplotlib. The run was made with the files
of commit 4a87ac5, whose circuit is that of 46857d4, and reads the same 7.22 cycles as the run of
the electrical table.

Layout
------

cs_swbank and cs_clkdrv are drawn by the Magic Tcl scripts in ``layout/``. In the run of the
electrical table both pass DRC with no violation and LVS with a match, each in its own
configuration. The pictures are made by ``make layout-png``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Block
     - Area
     - Extracted wiring
     - LVS
   * - cs_swbank
     - 1700 um2
     - 484 fF
     - 4 devices and 10 ports match
   * - cs_clkdrv
     - 3578 um2
     - 432 fF
     - 32 devices and 10 ports match

.. image:: cs_swbank_layout.png
   :alt: cs_swbank layout

cs_swbank interleaves the fingers of the four switches in a common centroid, with COM between the
two rows, dummies at the ends and a guard ring.

.. image:: cs_clkdrv_layout.png
   :alt: cs_clkdrv layout

cs_clkdrv holds the four tapered driver chains, mirrored and routed into the bank with equal
lengths.

Open rows
---------

These rows miss in the run of the electrical table and stand in ``signoff/pending``. No release is
cut while one does. The attempts on the binding rows are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Row
     - Worst in the run
     - Best figure and reason
   * - main
     - -0.39 dB at ss_hot, low-band centre
     - Holds at both band centres at tt (+0.10 / +0.81 dB, main_tt). 3 of 8 band centres miss, all
       in the low band by conversion loss (ss_hot, ss_cold and ff_hot).
   * - cl_low
     - 7.73 dB at ss_hot, upper edge
     - 6.88 dB at best, met only at tt, band centre, and at the ff_hot upper edge; 7.20 and 7.01 dB
       at the tt band edges. The fourth recorded attempt; the network study bounds the low band's
       worst CL at 6.1 dB with lossless inductors and 7.06 to 7.25 dB with twice the switch
       conductance.
   * - iip3_slope
     - -0.40 dB/dB at tt, high-band centre
     - Both tone levels read the floor that TX at 0 dBm leaves in the simulation.
   * - switch_off
     - 0.62 V at ff_hot, high band lower edge
     - 0.48 V at best, read on the gate's off plateau. Set by COM's TX swing; the attempts are in the
       design notes, "Switch voltages".
   * - switch_on
     - 0.35 V at ss_cold, high band lower edge
     - Read on the gate's plateau with the threshold at the channel's level. Met everywhere but the
       ss_cold high band.
   * - switch_stress
     - 2.46 V at ff_hot, high band lower edge
     - 2.01 V at best. Path switch gate to COM at every point (see "Device voltages at TX = 0 dBm").
   * - rf_node_min
     - -0.60 V at ff_hot, high band lower edge
     - -0.49 V at best, COM at every point.
   * - model_cl_low
     - 7.17 dB at tt (model)
     - The model's worst over the low band in 5 MHz steps. The transistors read 7.20 and 7.01 dB at
       the tt band edges (cl_low), so the model follows the macro, which misses there.
   * - div2_power
     - 6.52 mW at tt
     - Budget 6 mW. The whole clock path meets the 16 mW row at 15.8 mW.
   * - clkdrv_power
     - 9.18 mW at tt
     - Budget 8 mW, 7.45 mW on the schematic. The whole clock path must stay under the 16 mW row.
   * - clkdrv_dead_min
     - 4.36 ps at ss_hot, low band
     - A chain re-centred to 12.8 ps cost main_tt 0.09 to 0.13 dB of conversion loss at tt and is
       not kept.
   * - clkdrv_rise
     - 54.7 ps at tt
     - Three attempts are recorded in the design notes. Every chain that met it took 9.68 mW or
       more.
   * - clkdrv_fall
     - 50.5 ps at tt
     - 48.6 ps with the re-centred chain, which is not kept.
   * - swbank_ron, ron
     - 9.04 ohm at ss_hot
     - 7.10 ohm at tt, with the rw_* estimate (2.1 to 2.3 ohm a path) of the drawn bank's contacts
       and buses, against 6 ohm (15 % of the 40 ohm COM level).
   * - swbank_spread
     - 3.05 % over the 12 mismatch samples
     - 2.7 % of it comes from the rw_* estimate, because the B ports sit at one end of their buses.
   * - qnet_loss
     - 2.09 dB at ff_hot, low band lower edge
     - 1.49 dB at best. Q = 10 alone costs 0.3 to 1.3 dB per branch.
   * - qnet_loss_spread
     - 6.26 dB at ss_cold, low band upper edge
     - 0.95 dB at best. The +45 degree branch dissipates about 1 dB less than the -135 degree one at
       Q = 10.
   * - qnet_phase
     - 38.9 degrees at ff_hot, low band lower edge
     - 1.3 degrees at best. The low-band ports sit at half the high-band level because the inductors
       are fixed.
   * - qnet_ports
     - 40.0 % at ff_hot, high band lower edge
     - 11.9 % at best.

The project's own items that stand in the same list:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - State
   * - run_time
     - A duplex run with both drawn blocks extracted takes about 2 minutes alone and 2 to 5 minutes
       with eight runs side by side on 8 cores, against an aim of 90 s on one core. The clean-clone
       run of the electrical table took 49 minutes, against 26 minutes with the third build's
       network and an aim of 30 minutes.

The two stretch rows, iso_35 (29.8 dB at ss_cold, low-band centre, against 35 dB) and nf (17.0 dB
at ss_cold, low-band centre, against 6 dB), are not met. They gate nothing.

Full-band sweeps
----------------

The sweeps below were made on the third build's network, before network B, and have not been
remade; the transistor points in their table and plots are that build's. They stand here as the
model's view of that network until the sweeps are run again.

The sweeps come from the real-number model, ``model/cadmus_split.sv``, run in Icarus
Verilog. It solves the conversion matrix of the four switched paths, with each switch's conductance
over the fM period taken from a run of the divider, drivers and switch bank together from the bench
clock, and cs_qnet, cs_diplex and the off switch bank as admittance tables from .ac runs, all at the
corner being swept and with the drawn blocks extracted. Every harmonic f0 + k fM within 25 GHz of f0
is kept in the low band and within 32 GHz in the high band (design notes, "Real-number model").
The conductance is taken at the band edges and centre and interpolated in fM between them, and the
curves show small steps where the number of harmonics changes.

The runs of ``make sweep`` put the model over each band in 1 MHz steps at every corner, each
corner and band from its own block runs, on clean clones: the four low-band runs at commit 2153ae2
(``make -j8 sweep``) and the four high-band runs at commit e8a4bea (their four targets of the same
rule), which widened the high band's harmonic span (the low band's model and parameters
are the same at both). ``make sweep-doc`` then made the table and plots below against the
transistor runs of the clean-clone sign-off run of the electrical table.
Every figure in this section is the model's unless it is marked as from the transistors. TX sits
exactly at f0 + fM in the model, while the duplex testbench offsets it by 10 MHz, which moves the
transistors' insertion loss and isolation a little against the model's.

.. include:: model_sweep.rst

.. image:: sweep_low.png
   :alt: Low band: conversion loss, insertion loss and isolation against f0, model at tt and the
         worst corner, transistor points of the sign-off run

.. image:: sweep_high.png
   :alt: High band: conversion loss, insertion loss and isolation against f0, model at tt and the
         worst corner, transistor points of the sign-off run

Each plot shows the model at tt and at the worst corner for that figure, with the sign-off run's
transistor points at the band edges and centre as circles. The dashed lines are the limits.

At tt the model meets the conversion-loss limits across both bands except within 2 MHz of the low
band's edges (7.02 dB at 400 MHz) and at 959 and 960 MHz in the high band (8.01 dB), and its
insertion loss holds everywhere. Isolation at tt falls below 25 dB from 400 to 429 MHz (21.9 dB at
400 MHz), and at ff_hot from 400 to 469 MHz (20.0 dB at 400 MHz). The high band keeps 28 dB or more
at every corner. At ss_hot and ss_cold the conversion loss misses its limit across both whole bands
(up to 7.69 and 8.49 dB), as the transistor runs at those corners show at their three points, and
at ss_hot the low band's insertion loss passes 7 dB from 458 MHz up. Over all corners the TX image
at ANT (2fM - f0) lies at least 8.1 dB below the wanted output, and TX at its own frequency f0 + fM
at least 8.5 dB below it.

The model is small-signal about a switch channel at 0 V. The transistor runs carry TX at 0 dBm,
which swings the switch nodes by about half a volt, and the model reads the insertion loss lower
than the transistors by up to 0.85 dB at the sign-off's points. Its conversion loss agrees with
the transistors' within the figures of the table above, and the model_cl row holds it to 0.5 dB
at tt, band centres. The model has no mismatch, so its isolation is that of the nominal paths (routes A and
C), and the 2fM residual of route B is not in it.

The model also has a complex-envelope view, ``model/cadmus_split_envelope.sv``, for the radio
team's own simulations. At one carrier F0 and band RANGE it maps the source envelopes at ANT and TX
to the port envelopes at ANT, RX and TX, with EN as a pin. It holds for signals much narrower than
the networks' bandwidth, and has no delay or tilt across the signal's own band. It reads the same
parameter file as the sweeps, which ``measure/model_bench.py`` writes into a run folder.

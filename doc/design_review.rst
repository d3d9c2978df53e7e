Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
by hand. DR-1 to DR-9 are that review's findings. DR-10 to DR-14 come from a second review of the
plan, also by hand, whose cases were then checked here by simulation. DR-15 to DR-26 come from the
review of the first whole build and of the plan revised after it. DR-27 and DR-28 were found in the
plan's model section while the model was built, and were checked by runs of the model. DR-29 to
DR-38 come from the review of the third build's results and of the plan revised for the fourth build
(network B). The rows below cover those acted on in the fourth build, and DR-32 (the model's
isolation) and DR-38 (every switch open with TX at 0 dBm), which were taken up after it. DR-39
comes from mismatch runs of the whole macro and of the clock path at ss_cold, DR-40 from those at
ff_hot, lower low-band edge, and DR-41 from a reading of the datasheet against the testbench. Each
row says what was done and which bench or row covers it. "Pending" means the covering row runs in
CI and prints its figure, but the figure is not yet met and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Isolation budget mis-added; fails at band edges and cap corners; TX image route (k = -3,
       f0 - 40 MHz) missing.
     - blocks iso
     - Isolation is judged at both edges and every corner, with all three routes present in the
       transient. The network was tuned on the whole duplex run rather than on a star return-loss
       budget, and the duplex bench prints the TX image level (``img_dbc``).
     - ``duplex``: rows ``iso`` (met at every corner and edge since network B), ``iso_mc``
       (high-band centre, mismatch samples at every corner); ``qnet``:
       ``mode_rl_db``
   * - DR-2
     - A series inductor at a switch node has no path for the branch's f0 current while the switch is
       open, so the node rings by volts.
     - blocks the design
     - Every switch node starts with the same shunt inductor to VSS, and the low-pass branches add
       a shunt MIM there. No series inductor touches a switch node.
     - ``duplex``: ``vb_pk_v`` (switch-node swing, printed), rows ``switch_off`` (pending) and
       ``switch_on``
   * - DR-3
     - The four branches differ in input admittance and loss at f0, so reflected TX-made f0 leaks to
       RX.
     - costs iso margin
     - The +-135 degree branches are built from two 67.5 degree sections, which halves their loaded
       Q. The bench compares the four ports; the spread is not yet within the budget.
     - ``qnet``: ``port_spread_pct``, ``loss_spread_db`` (pending)
   * - DR-4
     - The RX low-pass inductor modelled with fa = fb = 20 MHz is a 200 ohm resistor at the TX
       frequency.
     - costs 1 dB of IL
     - fa and fb sit at the ends of each inductor's working range: 20 and 1900 MHz in the RX
       low-pass, 780 and 1900 MHz in the TX high-pass, 400 and 960 MHz in cs_qnet.
     - ``diplex``: ``il_tx_max_db``, ``zin_lpf_tx_ohm``
   * - DR-5
     - The 25 % gating lets neighbouring pulses overlap; VDD/2 is the wrong level to judge it.
     - blocks startup
     - cs_div2 holds each phase low until the previous one has fallen, through an RC hold whose
       delay tracks the corner. The dead time is judged at 0.15 V on the switch gates.
     - ``clkdrv``: ``dead_min_ps``, ``dead_max_ps``; ``startup``
   * - DR-6
     - A clock input terminated behind its coupling capacitors charges too slowly from all-zero
       nodes.
     - costs startup
     - 50 ohm terminations at the pads, 0.5 pF coupling, 1 kOhm bias.
     - ``startup``: ``cycles``
   * - DR-7
     - A band switch in a series position is not held off under RF.
     - costs il_high, iip3_high
     - Every series band switch has MIM on both sides, and in the high band both of its terminals
       sit at VDD through 21 kOhm poly resistors from the buffered RANGE line. Shunt band switches
       have their drain held the same way.
     - ``duplex`` at ff_hot (``il_high``), ``iip3``
   * - DR-8
     - The iip3 tone plan puts a second-order TX product on the IM3 bin.
     - costs iip3_high
     - TX at f0 + fM + 40 MHz, and 60 MHz below f0 + fM at the upper edge (see DR-14). The slope
       check at -20, -15 and -10 dBm per tone showed the 5 MHz bin moving 1:1 with the tones, so the
       bin is not yet the third-order product alone and ``iip3_dbm`` is a lower bound (design notes).
     - ``iip3`` (slope check recorded in the design notes; open)
   * - DR-9
     - The long runs were not budgeted against CI's 30 minutes.
     - costs CI time
     - One duplex run was timed early; the figure is in the design notes.
     - design notes, "Run time"
   * - DR-10
     - The switch nodes had no return path for the IF current, so ANT to RX could not convert (the
       plan forbade any IF path at a switch node).
     - blocks cl
     - Held. Each switch node has an identical shunt inductor (71.6 nH, 9 ohm at 20 MHz) absorbed
       into its branch.
     - ``duplex``: ``cl_db``
   * - DR-11
     - One-inductor 135 degree sections pass their cutoff inside the required range.
     - costs edges and corners
     - Held. Both 135 degree branches are two cascaded 67.5 degree sections.
     - ``duplex`` at the band edges and cap corners; ``qnet``: ``phase_err_deg`` (pending)
   * - DR-12
     - The conversion-loss budget omits the 3 dB that goes to the image.
     - costs cl margin
     - Held. ANT to RX is budgeted from 3 dB, and the network was tuned on the whole duplex run.
       The low band keeps less than 1 dB of margin at typical.
     - ``duplex``: ``cl_low``, ``cl_high``
   * - DR-13
     - Divider pulse width and driver dead time cannot both be met as budgeted.
     - blocks startup
     - Held. cs_div2 creates the gap (65 ps at VDD/2 at tt), so each P pulse is a quarter period less
       that gap wide. cs_clkdrv keeps it and turns it into the dead time at 0.15 V.
     - ``div2``: ``gap_min_ps``; ``clkdrv``: ``dead_min_ps``
   * - DR-14
     - At the upper edge a second-order TX product lands on the 5 MHz IM3 bin; a DC block at RX
       would make IIP3 read high.
     - costs iip3_high
     - Held for the tone plan: TX sits 60 MHz below f0 + fM at the upper edge. The RX path has no DC
       block (the channel sits at 0 V through the shunt inductors), so the IF response is flat to
       DC. The product is referred to ANT with the conversion loss of the lower tone (15 MHz IF),
       and the bench prints both tones' losses so that any tilt shows.
     - ``iip3``: ``iip3_dbm``, ``cl_lower_db``, ``cl_upper_db``
   * - DR-15
     - cs_qnet was fitted at the band centres by a search with ideal gate pulses, so its phase error
       (69 degrees), port spread (161 %) and converted-mode return loss (2.7 dB) fail away from the
       centres, and cl_high, il_high and iso follow at the corners.
     - blocks cl, il, iso at corners
     - cs_qnet is now derived from its section equations on a hand-drawn sheet whose element values are
       ``.param`` expressions, and the draw script and its rebuilt check are gone. Its free choices
       (40 ohm COM level, 60 degree antenna section) and the 6 nH inductor in the TX arm come from kept
       sweeps and duplex runs (see the design notes on the TX arm's dissipation). In the whole run with both drawn blocks extracted, il_high is met at every corner and
       cl_high, cl_low and il_low moved to within 0.4 to 0.7 dB of their limits; iso at the low-band
       lower edge (20.6 dB at ff_hot) and the qnet budgets stayed pending. Network B (DR-34, DR-35)
       meets cl_high, il_low, il_high and iso at every corner and point, and leaves cl_low 0.73 dB
       over its limit at ss_hot.
     - ``qnet`` rows; ``duplex`` rows ``cl_low``, ``cl_high``, ``il_low``, ``il_high``, ``iso`` and
       ``img_dbc`` at every corner
   * - DR-16
     - The switch nodes swing 0.43 to 0.56 V, so off switches approach conduction and the on
       switches' Ron follows the swing.
     - costs iip3, il at ff
     - The 0.2 V swing row is replaced by the two limits it stood for (DR-23). The duplex bench saves
       G0 to G3, COM and B0 to B3 and prints ``vgs_off_max_v`` and ``vov_on_min_v``.
     - ``duplex``: rows ``switch_off``, ``switch_on``; ``vth``: ``switch_vth``
   * - DR-17
     - The IIP3 bin follows the tones 1:1, so ``iip3_dbm`` is only a lower bound.
     - iip3 unproven
     - Runs at two tone levels, with TX off, with longer settling and with smaller time steps showed
       that the bin holds a start-up transient of the band-switch bias line (design notes, "The IIP3
       bin held a start-up transient"). The ``rng`` driver is four times the first RANGE inverter,
       and the RF benches start the bias nodes at their DC level (``benches/qnet_bias.ic``). The
       slope rose from 0.05 to 2.34 dB/dB, and read 1.88 dB/dB with the resized drivers. Runs that
       rotated the tones' phases then showed that the bin held the beat of the two tones, which lands
       on the same 10 MHz bin as the lower product. The tones now sit at f0 + 10 and f0 + 20 MHz, the
       beat is printed as ``im2_dbc``, and the product bin reads the floor that TX at 0 dBm leaves in
       the simulation at both tone levels, so ``iip3_slope`` stays pending and ``iip3_dbm`` (12 dBm
       or more at every corner) stays a lower bound.
     - ``iip3_slope``: ``im3_slope`` at tt, high-band centre; ``iip3``: ``iip3_high``
   * - DR-18
     - At ss the drivers' inner nodes do not settle within the pulse, and the dead time reaches 49 ps.
     - costs cl_high at ss
     - The chains are re-tapered (p8/n4, p18/n11.5, p42/n18, p84/n28), so every inner node
       reaches its rail at every corner, band and edge, and the divider's output stage and gap follow
       the larger first stage (design notes, "Clock path").
     - ``clkdrv``: ``settle_pct``, ``dead_min_ps``, ``dead_max_ps``, ``width_spread_ps``, ``skew_spread_ps``;
       ``cs_clkdrv.toml``: ``dead_min`` on the extracted block
   * - DR-19
     - There was no loss audit, so 2 dB between tt and ss_hot had no breakdown.
     - blocks the redesign
     - ``make audit`` runs a duplex at the worst point of each band at ss_hot, with each factor (caps,
       process, supply, temperature) set back to typical in turn, and tabulates the tones at ANT, TX,
       RX and the switch nodes and the dissipation in every inductor model and switch. Its tables are
       in the design notes, before and after the redesign.
     - ``make audit`` (not a CI row)
   * - DR-20
     - The extracted core and the faults will be added to a whole run that already took 10 to 28
       minutes.
     - costs CI time
     - Duplex runs on a 10 MHz grid with a 100 ns window after 60 ns of settling, and iip3 on the same
       grid, which took its run from 134 to 143 s down to 47 s at tt (schematic). The whole run's time
       is recorded in the design notes.
     - design notes, "Run time"
   * - DR-21
     - The network's derivation and exploration deck were not kept.
     - blocks re-derivation
     - ``cells/cs_qnet_design.py`` prints the sheet's free choices, ``benches/qnet_bank.sp``
       measures the band-switch and poly constants, ``cells/cs_qnet_sweep.py`` sets the COM level,
       the antenna angle and the TX arm inductor, and ``cells/cs_clkdrv_sweep.py`` the driver sizes.
       The divider's hold resistor comes from div2 runs recorded in the design notes.
     - ``qnet``, ``make netlist``
   * - DR-22
     - f0 + 3fM at the TX port and f0 + 2fM at the switch nodes had no budget line.
     - costs il
     - The loss audit prints both. In the first build at ss_hot, f0 + 3fM leaves at TX 15 dB (low
       band) and 13 dB (high band) below the ANT tone, and the switch nodes carry 77 to 79 mV at
       f0 + 2fM + offset against 218 to 232 mV at the wanted f0 + offset. The reactive load went where the
       audit and the sweep showed it pays: a 6 nH inductor in the TX arm tunes TX toward the COM
       level. 3 nH dissipates less and lowers IL at ss_hot, but costs the low band 0.07 dB of CL at
       tt, which main_tt cannot spare. With 6 nH, at ss_hot, upper band edges, f0 + 3fM leaves at TX 16 dB (low) and 20 dB (high)
       below the ANT tone, so no trap is added.
     - ``make audit``
   * - DR-23
     - A 0.2 V switch-node swing needs COM under 22 ohm, out of reach within 16 mW.
     - blocks the budget
     - The limits are the kit's threshold from a DC run (one switch finger at 100 nA W/L: 0.616 V at
       tt, 0.533 V at ff_hot, 0.702 V at ss_cold). An off switch stays under 0.43 V of gate-to-channel
       voltage, and an on switch keeps 0.4 V over the threshold of its own corner at the TX crest.
       The network is designed for a 40 ohm COM level, but the switch nodes still reach
       0.60 V of gate-to-channel voltage at ff_hot, and ``switch_on`` holds with 0.55 V at ss_cold.
       Three attempts on ``switch_off`` are recorded in the design notes (a channel DC level,
       capacitance at the switch nodes and COM, and switch-node capacitance with an IF inductor per
       band). None is kept, because each costs CL or IL at a failing point, and the row stays
       pending.
     - ``duplex``: ``switch_off``, ``switch_on``
   * - DR-24
     - A switch conducts only above about Vth + 0.1 V, so at ss each transition leaves the path open
       for the gap plus about 15 ps on each side, 1.3 dB per conversion at 940 MHz.
     - blocks cl_high
     - The divider's gap is re-centred with a shorter hold resistor, to 59.6, 63.3, 66.0 and
       56.3 ps at tt, ss_hot, ss_cold and ff_hot (upper high-band edge), which puts ss_hot and ff_hot
       near the 10 ps floor. Into the drawn bank the drivers leave 4.4 ps at ss_hot. A chain
       re-centred on the drawn bank reached 12.8 ps, but its longer dead time at tt cost main_tt
       0.09 to 0.13 dB of CL, so it is not kept and ``clkdrv_dead_min`` stays pending.
     - ``clkdrv``: ``dead_min_ps``, ``dead_max_ps``; ``duplex`` at ss
   * - DR-25
     - The cs_qnet bench loads both sequences with one resistor and omits the image from its range.
     - blocks iso at edges
     - ``benches/qnet.sp`` loads the forward sequence with R_COM pi^2 / 2 in series with the
       network's reverse-sequence impedance at f0 + 2fM, and the reverse one with the same resistance
       in series with that impedance at the image, from f0 - 45 MHz to the top edge at every corner,
       with the image and f0 + 2fM as spot checks.
     - ``qnet`` rows
   * - DR-26
     - A 1 % divider width spread (10.6 ps) alone spends the 4.5 ps route B budget.
     - costs iso
     - The drivers' spread rows are met (4.25 ps of width and 2.52 ps of skew spread over the 12
       samples), so the divider's share gets a row of its own in ps with the top clock,
       ``div2_width_top`` at 2 ps. It read 4.01 ps at ss_cold, set by the master latch's deliberate
       start-up offset in the load resistors. With the offset moved to the hold pair it reads under
       0.4 ps at every corner and at sf_cold, and is met.
     - ``div2``: ``width_spread_pct``, ``width_spread_ps``; ``duplex``: ``iso_mc``
   * - DR-27
     - The plan's model keeps harmonics k = -7 to 7. At tt, high-band centre it reads 7.50 dB of
       conversion loss against 7.86 dB on the transistors, and moves by up to 0.35 dB with each
       harmonic added; the low band needs harmonics to k = 50 and the high band to k = 31 to settle.
     - breaks model_cl
     - The model takes every harmonic within 25 GHz of f0 in the low band and 32 GHz in the high
       band, and solves by GMRES, because a dense solve of the low band's 484 unknowns takes about
       110 s a point in Icarus. Design notes, "Real-number model".
     - ``model``: ``cl_err_db`` (row ``model_cl``); ``model_band``: ``cl_max_db``
   * - DR-28
     - The plan takes the switch conductance from the driver bench, whose stand-in divider holds a
       65 ps gap where the divider gives 56 to 68 ps, so the model would not see the macro's gates.
     - costs model_cl
     - The conductance comes from a run of cs_div2, cs_clkdrv and cs_swbank together from the bench
       clock (``benches/model_switch.sp``), at the model's own corner.
     - ``model``: ``cl_err_db`` (row ``model_cl``)
   * - DR-29
     - The capacitance-only extraction of cs_swbank keeps no contact, via or bus resistance (4.77 ohm
       extracted against 5.64 ohm on the schematic at tt), and swbank_ron was held to 7.5 ohm, 15 %
       of a 50 ohm COM level, while the sheet's COM level is 40 ohm.
     - blocks main_tt on silicon
     - ``layout/cs_swbank_rw.py`` estimates the left-out resistance from the layout script's
       dimensions and the kit's tech file: 0.62 ohm on the COM side and 1.51 to 1.72 ohm on the B
       side of each path. The top cell carries it as rw_com and rw_b0 to rw_b3, and the swbank and
       model switch benches carry the same values. swbank_ron (and the bank's own ron row) is 6 ohm.
       Ron reads 7.11 ohm at tt and 9.04 ohm at ss_hot, so both rows are pending; main_tt holds at
       +0.10 dB with the estimate in place.
     - ``swbank``: ``ron_ohm``; ``duplex``: ``main_tt``
   * - DR-30
     - switch_on and switch_off read the gate's coupling peaks, not its plateau, and the threshold
       without body effect.
     - a met row is false
     - The measure classes each gate's samples by its VDD/2 crossings with a guard of one edge time,
       and the on switch's threshold is interpolated at its channel's level from six reference
       fingers in the deck. Tests in ``measure/tests/test_duplex.py`` cover an overshooting gate and
       a channel at +0.5 V. switch_on now reads 0.35 V at ss_cold, high band lower edge, and is
       pending.
     - ``duplex``: ``switch_on``, ``switch_off``
   * - DR-31
     - RF-path nfet_01v8 see 2.3 to 2.6 V between terminals, and COM and the switch nodes go 0.64 V
       below VSS.
     - reliability
     - Rows ``switch_stress`` (1.98 V) and ``rf_node_min`` (-0.3 V) on every duplex run, with
       ``stress.txt`` naming the device and node. The band-switch bias lines (DR-34) bring the band
       switches to 1.99 V. The path switches read 2.01 to 2.46 V and COM -0.49 to -0.61 V, set by
       VDD plus COM's TX trough. The TX arm moved them by 0.03 V at most, 100 fF more on each gate by
       0.01 V for 1.3 mW of clock power (not kept), and a channel DC level large enough would leave
       no overdrive at ss_cold (design notes, "Network B").
       Both rows are pending, and the datasheet states the stress.
     - ``duplex``: ``switch_stress``, ``rf_node_min``
   * - DR-32
     - The model linearises the switches about a 0 V channel with TX exactly at f0 + fM, while the
       duplex bench puts TX at 0 dBm on COM one bin higher; the model's isolation, which the
       datasheet plots, differed from the transistors by up to 4.5 dB.
     - a datasheet curve is false
     - The switch conductance now comes from two copies of the clock path with TX at 0 dBm on COM,
       averaged over the TX phases, and the model places TX at f0 + fM + 10 MHz with the networks
       taken again on that grid. At tt the model's isolation is within 0.1 dB (low band) and 0.5 dB
       (high band) of its own duplex run at band centre. A second row holds the model's worst
       low-band isolation in 5 MHz steps to 25 dB (30.7 dB), and the planted bank_open fault now
       fails that row (19.7 dB). The sweeps in the datasheet are remade on this model at every
       corner and carry the sign-off's transistor points and the spread of iso_mc.
     - ``model``: ``model_iso``, ``model_cl``; ``model_band``: ``model_iso_low``,
       ``model_cl_low`` (pending); fault ``bank_open``; ``make sweep``
   * - DR-33
     - The divider and driver power rows held 8 and 6 mW against the plan's 6 and 8 mW.
     - a budget eased
     - Restored to 6 mW (div2_power) and 8 mW (clkdrv_power). Both miss and are pending with their
       figures (6.52 mW at tt, and 9.18 mW with the extracted drivers), while the whole clock
       path meets the 16 mW row.
     - ``div2``: ``p_div_mw``; ``clkdrv``: ``p_drv_mw``; ``duplex``: ``p_clk``
   * - DR-34
     - Open band switches with both terminals at VDD see VDD plus the node swing, 2.1 to 2.3 V.
     - blocks the stress row
     - Two bias lines of three poly resistors each hold the bank terminals at 0.5 VDD while open and
       0.2 VDD while closed, through 98.7 kOhm, and MIMs on the RANGE lines hold the gates. The
       largest band-switch voltage is 1.99 V (gate to body at ff_hot, VDD plus 10 mV of ripple), and
       an open switch's channel stays at least 0.2 V above its gate at the trough.
     - ``duplex``: ``switch_stress`` (``stress.txt`` lists every band switch)
   * - DR-35
     - Network B's figures came from runs without the rw_* resistors, so the 3 nH TX arm would leave
       main_tt at about +0.02 dB.
     - blocks main_tt
     - The TX arm was chosen from duplex runs with network B and the rw_* estimate at the tightest
       point of each row (3, 4, 5 and 6 nH, design notes). 3 nH keeps main_tt at +0.10 dB and
       lowers IL at ss_hot by 0.2 dB (low) and 0.7 dB (high). The band switches were sized at
       Q = 30 after runs at 20, 45 and 60.
     - ``duplex``: ``main_tt``, ``il_low``, ``il_high``
   * - DR-36
     - Network B returns the IF-return node to VSS through about 13.5 ohm, so a channel DC level
       would draw about 15 mA.
     - removes a remedy
     - No channel DC level is tried in this build, because it would take the on switch's overdrive
       at ss_cold (DR-31), so the star's inductor stays at VSS. A later attempt must return it to
       the IF-return node and block RX.
     - not covered: no channel DC level in the design
   * - DR-37
     - The plan's IL line for other products (1.0 dB) is below what txf at -5 dBc costs alone.
     - budget
     - The line is 1.6 dB in the plan, and ``make audit`` prints txf_dbc and img_dbc beside CL, IL
       and isolation for each factor. In network B with 3 nH, TX at f0 + fM reaches ANT 8.6 to 13.1 dB
       below the wanted output over the whole run, and the TX image 7.9 to 12.3 dB below it.
     - ``make audit``; ``duplex``: ``txf_dbc``, ``img_dbc``
   * - DR-38
     - With every switch open and TX at 0 dBm, COM swings 0.6 V, off switches conduct and junctions
       forward-bias; the stopped divider left G0 and G2 (G1 and G3 in the run) at VDD.
     - fails in a tested mode
     - A clock-activity hold in cs_div2 pulls every P low 16 to 17 ns after the clock stops at tt
       (36 ns at ss_cold) and lets go 2.8 cycles after EN rises. The clkstop testbench reads the P
       and G levels, the supply and the switch limits in the stopped state. The off-switch and
       lowest-node limits still miss at TX 0 dBm (0.57 V and -0.57 V), and the datasheet limits TX
       to below -7 dBm while EN is low or the clock is stopped.
     - ``clkstop``: ``clkstop_p``, ``clkstop_g``, ``clkstop_power``, ``clkstop_switch_stress``;
       pending ``clkstop_switch_off``, ``clkstop_rf_node_min``; ``startup``
   * - DR-39
     - Mismatch at ss_cold, high-band centre: a converter edge moves so far that a phase is lost;
       isolation 18.4 dB.
     - blocks iso_mc
     - Single-mirror converters; no phase lost in 12 samples a corner.
     - ``iso_mc`` (every corner); pending ``div2_width_mc``
   * - DR-40
     - Mismatch at ff_hot, 760 MHz clock: latches race through at slow sine crossings; gates stop
       or pulse at the clock rate.
     - blocks il, iso
     - Clock-pair hold sides twice the track sides; no sample breaks the order.
     - ``div2_order_mc``; ``iso_mc``
   * - DR-41
     - Documents put TX at f0 + fM; the testbench reads IL, isolation and reverse transmission
       10 MHz above each band point.
     - documents
     - Operating conditions and Worst at say so; edges themselves are not read.
     - not covered: documents only

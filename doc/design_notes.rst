Design notes
============

The design as built
-------------------

cadmus-split is a passive four-path mixer run in both directions at once. The RF path has no
supply current. All of it goes to the clock path, 15.3 mW at tt in the high band (duplex, extracted
blocks, run at bf52ca8).

**Clock path.** The bench clock at 2fM enters cs_div2 through 50 ohm pad terminations and about
0.5 pF of coupling into a CML buffer. Two CML master-slave latches divide it by two, with a 0.5 %
offset in the master's hold pair that picks the start-up state, and each latch's clock pair has its
hold side twice its track side, so that at the slow crossings of the lowest bench clock both
latches hold and the state cannot race through both. Four CML-to-CMOS converters, each
an input pair with one pfet mirror followed by a NAND, and NAND gating make the four 25 % phases P0
to P3, and each phase is held low by an RC-timed nfet until the previous one has fallen, which gives
a gap of about 60 ps at VDD/2 that tracks the corner. Once the bench clock stops, every phase falls
within about 2 ns at tt and a clock-activity hold then cuts the Q converters, so the macro rests
with every switch open, as it does with EN low. cs_clkdrv is four
identical tapered inverter chains, the last pfet about 100 um wide, which drive the switch gates G0
to G3 with 16 ps of dead time at 0.15 V (tt, top clock). The divider takes 6.62 mW and the drivers
9.2 mW at tt with the 1880 MHz clock, each over its block budget.

**Switches.** cs_swbank holds four nfet_01v8 switches from COM to B0 to B3, each 160 um wide in
32 fingers at L = 0.15 um. Extracted, with the rw_* estimate of contacts and buses (2.1 to 2.3 ohm
a path, ``layout/cs_swbank_rw.py``), each reads 7.1 ohm at tt and 9.0 ohm at ss_hot. COM is
designed as a 40 ohm level, and the diplexer matches TX and RX to it.

**Network.** cs_qnet is network B. Each switch node has the same 32.7 nH IF-return inductor to
VSS, the four branches shift by -135, -45, +45 and +135 degrees with LC sections and meet at a star
node, and a high-pass L section (16.9 pF in series, 16.6 nH to VSS at ANT) joins the star to ANT.
Every capacitor is a cap_mim_m3_1 bank, an always-on part plus an addition behind an nfet_01v8 band
switch. The band switches hang from two bias lines, 0.2 VDD for a closed bank and 0.5 VDD for an
open one, through 148 kOhm, and RANGE sets which bank is closed. Every value is a ``.param``
expression on the sheet, and ``cells/cs_qnet_design.py`` prints the free choices behind them. Every
inductor is the Q = 10 ``ind_q10`` model and stays outside the drawn core.

**Diplexer.** cs_diplex joins COM to TX through a high-pass arm (series MIM, then 3 nH in series
and 33 nH to VSS) and to RX through a low-pass arm (82 nH, a MIM to VSS and 68 nH), which rejects fM
by 38 dB at tt (diplex bench, upper high-band edge).

**Layout.** cs_swbank (45 by 38 um) interleaves the fingers of the four switches in a common
centroid with COM in the middle, dummies at the row ends and a guard ring. cs_clkdrv (41 by 88 um)
stacks its four chains, mirrored in pairs, with equal G wires into the bank. Both are Magic Tcl
scripts that write GDS and LEF, and the sign-off simulates them extracted (capacitance only). The
other three blocks are schematics, joined in the top cell by estimated wire loads.

**Model.** The real-number model in ``model/`` solves the four switched paths as a conversion
matrix over the harmonics of fM, with switch conductances from a clock-path run that carries the
TX tone on COM and network admittances from .ac runs of the blocks. It places TX where the duplex
testbench does and gives CL, IL, isolation and reverse transmission over both bands, within
0.21 dB of CL and 0.52 dB of isolation of the transistors at tt, band centres (run at bf52ca8).

The sections below keep each design failure met while building the macro, with its cause and its
fix, in the order they came up. Figures are from schematic simulations at tt unless a corner is
named.

Quadrature network
------------------

The network is drawn by hand in ``cells/cs_qnet.sch``, and every element value is a ``.param``
expression on that sheet. Since the fourth build it is network B: image-level pi sections at the
branch level meeting at a star, and a high-pass L section from the star to ANT (section "Network B"
below). ``cells/cs_qnet_design.py`` prints the free choices, and ``benches/qnet_bank.sp`` measures
the band switch and bias resistor constants that the sheet uses. The paragraphs of this section
describe the networks before it. Those up to "The phase order" describe the first network, which
was fitted by a random search over duplex runs with ideal gate pulses; that deck was not kept, and
figures from it say "with ideal gate pulses".

**The branch level was a factor of five off.** The plan sized the branches for four times the COM
level, expecting COM to see a quarter of the branch impedance. A duplex run with ideal gate pulses,
lossless inductors and a 200 ohm branch level showed 0.50 V of TX at the TX pin instead of 0.32 V, which puts COM near
180 ohm: through a 25 % switch COM sees about 0.8 times the branch level, not a quarter of it. The
fix was to choose the branch level by simulation. A search over whole duplex runs settled on 273 ohm
at 910 MHz. Judged from the TX pin voltage in runs with ideal gate pulses, COM then sits near 100 ohm
in the high band and 75 ohm in the low band, which costs about 0.5 and 0.2 dB of mismatch against the 50 ohm diplexer.

**No IF path at the switch nodes.** The first network followed the plan's rule that a switch node
has no IF path except through a capacitor. The IF current that a switch delivers to COM must leave
its own switch node too, so the high-pass branches, which end in a series capacitor, could not
convert at all. Every switch node now has the same 71.6 nH inductor to VSS (9 ohm at 20 MHz). It is
absorbed into each branch as part of the first shunt arm, and the low-pass branches add a MIM in
parallel.

**The 135 degree low-pass branch burned a fifth of the ANT power.** With one pi section per branch,
the series inductor of the -135 degree branch dissipated 11 % of the available ANT power in the high
band and 19 % in the low band, measured at f0 on each inductor model in runs with ideal gate
pulses. The node Q of a single 135 degree section is 2.4. Both 135 degree branches are now two
cascaded 67.5 degree sections, whose node Q is at most 1.3 and whose cutoff lies further from f0.

**TX leaked to ANT through the high-pass branches.** The high-pass branches pass f0 + fM and the
upper sideband at f0 + 2 fM straight to the star. With the first network, in runs with ideal gate
pulses, TX appeared at ANT 8 dB below the wanted output, and with lossless inductors the low-band
upper sideband came within 2 dB of it. A series LC trap from the star to VSS, resonant near
f0 + fM in the high band and near f0 + 2 fM in the low band, and the two-section branches help. With the final network and ideal gate
pulses shaped like the drivers', TX sits 14 dB (high band) and 9 dB (low band) below the wanted
output at ANT, and the upper sideband 12 and 21 dB below. This is power lost from the wanted output
and an emission at the antenna.

**The real drivers cost half a dB of high-band conversion loss.** The network was first tuned with
ideal gate pulses (40 ps edges, 45 ps gap at VDD/2), where it gave 7.36 dB of high-band conversion
loss. On the transistor macro the same network gave 7.94 dB, because the drivers' gates rise in
62 ps, fall in 45 ps and keep 25 ps of dead time at 0.15 V, so each switch is fully on for only
about half of its quarter period at 890 MHz. The network was tuned again with gate pulses of that shape, which gave
7.78 dB on the transistor macro.

**Each band was tuned a second time.** The low-band capacitor additions sit behind their own
switches, so they were searched again with the high-band values held. That raised low-band
isolation at typical from 25.1 dB, only 0.1 dB inside the main row, to 26.6 dB. The wider low-band
additions need wider band switches, whose off capacitance detuned the high band and raised its
conversion loss from 7.78 to 7.90 dB, so the always-on capacitors were searched again in turn. The
result leaves about 0.6 dB of margin in the main row at both band centres.

**The phase order.** The first typical run of the whole macro carried TX to ANT at f0 + 5 MHz with
6.7 dB of loss while the upper sideband at ANT stayed 15 to 25 dB lower, and ANT to RX converted at
20 MHz with 7.9 dB of loss. The order of the plan (branch i lagging by 90 degrees per index) keeps
the lower sideband, as intended.

The network that replaced the fitted one was derived from its section equations, and its free
choices were then set by a kept sweep. The paragraphs below record what that design met.

**The star-to-ANT section cannot hold COM near 50 ohm in both bands.** Every low-pass branch has a
fixed series inductor, and a section that matches R1 to R2 at angle theta needs a series reactance of
sqrt(R1 R2) sin(theta). The product of the port and star-side levels therefore scales with f0 at a
fixed angle, so the low-band ports sit at 119 ohm against a forward load of 247 ohm when the high band
is matched. The star-to-ANT section can only match whatever level the star ends up at. That mismatch
gives 15 to 35 degrees of branch phase error in the cs_qnet bench and costs about 0.5 dB of low-band
loss. Holding the port level in both bands needs a band-switched transformation at COM, or parallel
tanks on the fixed inductors, which roughly double the low-band loss.

**Q = 10 sets a branch loss spread near 1 dB.** A branch's inductor reactance in units of its level,
divided by Q, is its own dissipation. With the IF return counted, that gives 0.97, 0.30, 0.64 and
1.26 dB for the +135, +45, -45 and -135 degree branches (``cells/cs_qnet_design.py``). Equal port match
and unequal dissipation cannot both hold, so the 0.3 dB spread budget cannot be met with HP, HP, LP,
LP branches of 45 and 135 degrees at Q = 10.

**The forward load is reactive.** The upper sideband at f0 + 2fM sits in series with the forward
sequence, and the network shows it about 7 - j88 ohm in the reverse pattern (tt, high-band centre).
Port-to-ANT shares taken on that load spread by 3 dB, against 1.3 dB on a resistive load. The
cs_qnet bench therefore loads each sequence with R_COM pi^2 / 2 in series with the network's own
reverse-sequence impedance, at f0 + 2fM for the forward sequence and at the image for the reverse one.

**An off band bank keeps part of its addition.** With the switch sized for a Q of 30 at 440 MHz, the
off switch node leaves 4.2 % of the low-band addition in place in the high band. For the series banks
of the high-pass branches that loading falls on nodes that have no capacitor to trim, so it is taken
into the IF-return inductor and the branch 0 middle inductor, and the low band gets it back through
two small shunt banks.

**Short bias time constants cost high-band loss.** While its bank is off, the node between the
switch and its branch-side MIM follows the RF node, and its bias resistor loads the RF node directly.
At 60 times the node level each resistor costs about 1.7 %, which makes 11.8 kOhm at branch level and
70 to 110 ns with the MIMs that the low band needs. Only the VSS-side node of a shunt bank (2 kOhm) and
the star and ANT nodes settle fast. The RF benches start these nodes at their DC level
(``benches/qnet_bias.ic``, written by ``benches/qnet_bias.py``), because the power-up transient
otherwise reaches the IF bins: at tt, high-band centre, it lowered the conversion loss reading from 8.15 to 8.00 dB and the clock-path
power from 14.56 to 12.95 mW, and it raised the IIP3 slope from 1.31 to 2.34 dB/dB.

**A sheet expression with spaces netlists wrongly.** xschem splits an instance attribute at spaces,
so ``L={(r_b - rpoly_end)/rpoly_um}`` came out as ``L={(r_b``. Device expressions are written without
spaces, and the ``.param`` block keeps them.

**The equation design lost at typical what it gained at the corners.** The first equation-derived
network (COM level 50 ohm, 45 degree antenna section, schematic bank) improved the corner worsts of
cl_low (8.28 to 7.63 dB), il_low (7.50 to 7.34 dB) and il_high (9.92 to 8.93 dB), but at tt it read
7.15 dB (low) and 8.35 dB (high) of conversion loss at the band centres, where the fitted network had
held main_tt. A sweep of the two free choices at tt, band centres (``cells/cs_qnet_sweep.py``, plain
ngspice on the schematic, duplex stimulus) gave, among its ten points:

.. list-table::
   :header-rows: 1

   * - COM level, antenna angle
     - CL low
     - CL high
     - IL low
     - IL high
   * - 25 ohm, 45 degrees
     - 8.11
     - 8.09
     - 7.62
     - 7.55
   * - 35 ohm, 60 degrees
     - 7.34
     - 8.12
     - 6.88
     - 7.53
   * - 40 ohm, 60 degrees
     - 7.16
     - 8.16
     - 6.72
     - 7.60
   * - 50 ohm, 45 degrees
     - 7.15
     - 8.35
     - 6.60
     - 7.71
   * - 50 ohm, 60 degrees
     - 7.10
     - 8.34
     - 6.57
     - 7.79

The low band wants a high COM level and the high band a low one, and the fixed inductors tie the two.
The sheet takes 40 ohm and 60 degrees. The same sweep with an inductor between the TX high-pass
capacitor and the TX pin (``--tx-series``) showed the TX arm's match at work: 3 nH lowered IL to 6.45
(low) and 6.82 dB (high) at a cost of 0.04 and 0.10 dB of conversion loss, while 10 nH overshot
(8.55 dB high-band IL). cs_diplex took 3 nH there at first and has 6 nH now (below).

**The TX arm's loss was read as a mismatch.** The diplexer testbench judged the TX arm between
50 ohm ends, where its series inductor, which tunes TX toward the switch network's COM level, shows
up as mismatch (2.30 dB with 6 nH at tt). The testbench now also prints the arm's own dissipation,
the power that enters the high-pass arm at COM over the power that reaches TX
(``loss_tx_max_db``), and ``diplex_tx_loss`` judges that figure. With 6 nH it reads 0.65 dB, most
of it in the Q = 10 inductor near 1.9 GHz, against 0.46 dB with 4 nH and 0.36 dB with 3 nH (the
same at every corner). Duplex runs with each value (``signoff sim signoff/cadmus_split.toml duplex
--corner C --at band=B --at fpos=F --schematic``, made while the divider still had its earlier
start-up offset, see Clock path) show that the larger inductor did not pay at the slow corners
either:

=============================  ==================  ==================  ==================
Point                          3 nH CL / IL dB     4 nH CL / IL dB     6 nH CL / IL dB
=============================  ==================  ==================  ==================
tt, low-band centre            7.02 / 6.26         7.03 / 6.23         6.98 / 6.29
tt, high-band centre           7.65 / 6.59         7.68 / 6.54         7.78 / 6.78
ss_hot, low band upper edge    7.62 / 7.16         7.63 / 7.19         7.63 / 7.36
ss_hot, high band upper edge   8.03 / 6.98         8.07 / 7.01         8.12 / 7.52
=============================  ==================  ==================  ==================

The isolation moved by 0.4 dB or less and the off-switch voltage by 17 mV or less. 3 nH gives the
lowest IL and high-band CL, but with both drawn blocks extracted it reads 7.01 dB of CL at tt,
low-band centre, against 6.93 dB with 6 nH (the table under cs_clkdrv in Layout), and main_tt
allows 7 dB. The TX arm therefore keeps 6 nH, and ``diplex_tx_loss`` stays pending at 0.65 dB of
dissipation. A TX arm with less loss needs a better inductor Q than the model's 10, or a match to
COM that the low band at tt does not pay for.

**RX carries a DC level.** The duplex bench prints the mean RX voltage of its window
(``rx_dc_mv``). In the whole run with both drawn blocks extracted it reads 14.0 to 16.4 mV in the low
band and 23.0 to 32.4 mV in the high band, highest at ff_hot, about 0.3 and 0.6 mA into the 50 ohm
load. This is most likely channel charge that the switches inject at every edge, which was not
checked by a run of its own. At the switch nodes it returns to VSS through the shunt inductors, but at
COM the only DC path is the RX low-pass. The level is stated in the port table. A DC block at the
20 MHz IF would need nanofarads of MIM, so it is left out.

Clock path
----------

**The divider never toggled.** The first latch hold pairs had a loop gain of about 1.3, so the
start-up asymmetry never grew. The pairs were widened to 8 um with 0.5 mA tails and 1 kOhm loads.

**Two phases never rose, two stuck high.** Taking the enable for a phase from the previous phase
through three inverters made it arrive after the window had closed, so P1 and P3 stayed low. It is
now taken from the previous phase's NAND output. In the NAND3 the signal that ends the pulse sat at
the bottom of the stack, and the weak PMOS had to charge both inner nodes, so P0 and P2 stayed high
for half a period. That input moved to the top of the stack.

**The start-up asymmetry widened the pulses.** A 5.6 % load mismatch gave 1.6 % width spread at
ss_hot and 3 % at ss_cold. A 1 % longer load resistor in the master latch starts the divider just
as reliably and keeps the spread at 0.4 % or less.

**It still set the width spread at the crossed corners.** With RM2 1.6 % longer than RM1
(1.93 against 1.9 um), the div2 testbench read 19.1 ps of width spread at sf_cold, upper high-band
edge (``make crossed``), and 4.0 ps at ss_cold, where the budget is 2 ps. The offset shifts the
crossings of i and ib, so two phases grow and two shrink, and the shift is largest where the latch
edges are slowest. With RM1 and RM2 equal the spread vanished (0.01 ps at sf_cold) and the divider
still started, but only from numerical noise. A start-up capacitor on ib instead of the offset
(cap_mim_m3_1, 1 by 1 um, to VSS) gave 9.3 ps at sf_cold and 6.1 ps at ss_cold, because its load
is larger than the offset it replaced. With RM2 one 5 nm grid step longer (1.905 um, 0.26 %) the
spread fell to 0.7 ps at ss_cold but stayed at 3.2 ps at sf_cold, where the fast pfet loads of the
CML-to-CMOS converters give the least gain. The offset now sits in the master latch's hold pair
instead, with MMH1 0.5 % wider than MMH2 and both loads equal. The hold pair acts only while the latch
holds, after the crossing, so it picks the start-up state without moving the crossing. The div2
testbench reads 0.07 to 0.38 ps of width spread at sf_cold, ss_cold, tt and ff_hot (``signoff sim
benches/crossed.toml div2 --corner C``, schematic, both bands and edges), and the divider starts
within 9.1 cycles everywhere.

**Slow start from a slow bias.** The mirror gates (0.57 pF at L = 0.5) charged through a 20 kOhm
reference, an 11 ns time constant, which took 16 cycles at ss. Shorter mirrors (L = 0.25) and a
10 kOhm reference bring it to 8 cycles.

**Current with EN low.** The CML-to-CMOS mirror gates floated to VDD less the pfet threshold and
leaked 12 uA into the output pull-down. PMOS switches now pull them to VDD.

**A dead time made of gate delays moved too far with the corner.** It scaled by 0.79 at ff_hot and
1.37 at ss_cold, so no typical setting fitted 50 to 90 ps everywhere. Each phase is now held low by
an NMOS whose gate is discharged from the previous phase through a 13 kOhm poly resistor. An RC
reaching a threshold is faster at slow corners while gates are slower, so the gap stays within 62 to
75 ps. A small PMOS recharges the hold node while the previous phase is high, which removed a 7 ps
difference between the bands.

**The driver's first taper was too slow.** With n3/p5, n8/p14 and n24/p40 the gate rose in 91 ps,
because the pfets are weak. The last pfet is now about 100 um wide. This is the main reason the
drivers take 7.5 mW at 940 MHz against a 6 mW budget.

**Dead-time skew in the wrong stage.** Putting it in the weak pfet of stage 2 moved the dead time by
25 ps across corners, because the first stage's slow edge amplifies threshold shifts. It now sits
in the stage-3 pfet and the last-stage nfet. At ss in the high band the inner nodes still do not
reach the rails within a 200 ps pulse, which stretches the dead time to 49 ps (the budget is 40 ps);
this is listed as pending.

**The inner driver nodes did not reach their rails at ss.** The minimum first stage (p2/n1) drove
an 11 um second stage, so at ss_hot, upper high-band edge, the worst inner node stopped 171 mV
(10.6 % of VDD) short of its rail before the end of the pulse reached it, and 13.5 % at ss_cold. The
clkdrv testbench now prints this distance as ``settle_pct``. The chain is now tapered 12, 29.5, 60
and 112 um (p8/n4, p18/n11.5, p42/n18, p84/n28), found with ``cells/cs_clkdrv_sweep.py``, and every
node reaches its rail at every corner, band and edge (``signoff sim`` of the clkdrv bench,
schematic).

**Unsettled nodes opened the dead time at ss.** A node that has not reached its rail returns early,
so the G pulse came out narrower at ss and the dead time grew to 49 ps at ss_hot while tt read
27 ps. With settled nodes the driver delays scale with the corner in the normal way, and the dead
time at 0.15 V falls at slow corners instead of rising.

**ss_cold ran 15 ps above ss_hot.** With stage 2 at p14/n7.5 and stage 3 at p48/n24, the dead
time at the upper high-band edge read 16.6 ps at ss_hot and 31.1 ps at ss_cold. The G rise path
(n1, p2, n3, p4) carried more of its delay in pfets than the fall path, and from 85 C to -40 C at
ss the nfet edges get about 15 % faster while the pfet edges get about 5 % slower. A larger
stage-2 pfet and a smaller stage 3 shift that weight, and the two slow corners now sit within 7 ps
of each other (12.4 to 14.4 ps at ss_hot, 18.9 to 19.1 ps at ss_cold, 22.1 ps at tt and 20.0 ps at
ff_hot, schematic, with the testbench's 65 ps gap).

**The first stage set the width spread.** Scaling the whole front end with the first stage gave a
worst width spread over the 12 fixed-seed samples of 11.5, 7.6, 6.2, 4.8 and 3.9 ps for first
stages of p2/n1, p3/n1.5, p4/n2, p6/n3 and p8/n4. The first stage is now p8/n4, which gives
4.28 ps of width spread and 3.66 ps of skew spread at tt, high-band centre (limit 4.5 ps). Its input
is four times the load that the divider's output stage (p3/n1.5) was sized for, and the P edge in
the testbench's stand-in slows from 58 to 94 ps at tt.

**The drivers cannot reach 6 mW with 50 ps edges.** One switch gate holds 204 fF (charge on a
0 to 1.8 V ramp at tt) and its wire 20 fF, which alone take 2.7 mW at 940 MHz for the four paths.
A 50 ps rise into that load at tt needs a last pfet of about 84 um, whose gate and drain add about
as much again, and the front end that keeps the spread under 4.5 ps adds about 2 mW. The best
sizing found takes 7.45 mW at tt, fM = 940 MHz (7.54 mW before), against the 6 mW row. The whole
clock path stays inside the specification's 16 mW.

**The divider's gap grows at slow corners.** The div2 testbench reads a gap of 64.8 ps at tt,
68.7 ps at ss_hot, 72.5 ps at ss_cold and 62.2 ps at ff_hot (upper high-band edge, schematic), while
the clkdrv testbench holds the gap at 65 ps. The dead time moves by about 1.1 ps for each ps of gap,
so in the whole macro the dead time will read about 20 ps at ss_hot and 31 ps at ss_cold. To put
ss near its 10 ps floor the divider's gap must shrink at slow corners, to about 61 ps at ss_hot and
55 ps at ss_cold, while ff_hot keeps at least 56 ps.

**The heavier first stage widens the divider's gap.** The div2 testbench still loads each phase
with the old p2/n1 first stage. With that load changed to p8/n4 in a copy of the deck, the divider's
gap reads 80.4 ps at tt and 86.7 ps at ss_cold (upper high-band edge, schematic), against 64.8 and
72.5 ps with p2/n1, and the P width at tt falls from 201 to 185 ps. The divider's p3/n1.5 output
stage would have to grow about 2.7 times, to about p8/n4, to drive the new first stage at its old
fanout. Until it does, the whole macro sees about 17 ps more dead time than the clkdrv testbench
shows, and the div2 testbench's load should follow the driver.

The div2 testbench now loads each phase with the p8/n4 first stage, and the divider's output stage
follows it: the NAND grew from 2/1.5 to 3/4 um, the output stage from p3/n1.5 to p8/n4, the hold
nfet from 3 to 8 um and its recharge pfet from 0.5 to 1.3 um. The hold resistor was then shortened
to re-centre the gap. At the upper high-band edge (``signoff sim`` of div2, schematic) the gap reads:

============ ====== ======= ======= =======
Hold R (L)   tt     ss_hot  ss_cold ff_hot
============ ====== ======= ======= =======
4.6 um       66.1   69.7    70.9    62.8
4.2 um       62.9   66.6    68.3    59.5
3.8 um       59.6   63.3    66.0    56.3
============ ====== ======= ======= =======

3.8 um (about 4.7 kOhm) puts ss_hot near 61 ps and keeps ff_hot above 56 ps, so the dead time sits
near its 10 ps floor at ss_hot and ff_hot. The divider now takes 6.59 mW at tt with the top clock
(5.34 mW before), inside its 8 mW row. In whole duplex runs (``signoff sim``, switch bank extracted)
the high-band conversion loss at tt, band centre, read 8.27 dB with the old output stage and the
drivers as schematic, and 7.76 dB with the new output stage and the drivers extracted. At ss_hot,
upper high-band edge, the same two runs read 8.77 and 8.20 dB.

**The converters lost a phase under mismatch at ss_cold.** The div2 testbench at high-band centre
(1780 MHz clock) with 12 fixed-seed mismatch samples read a P width spread of 13 to 110 ps at tt,
24 to 206 ps at ss_hot and 11 to 59 ps at ff_hot, and at ss_cold 7 of the 12 samples lost a phase
(``signoff sim signoff/cadmus_split.toml div2 --corner C --at band=1 --at fpos=0 --samples 12``,
schematic, at 30d3105). In whole duplex runs at ss_cold one switch gate never rose in 3 of 4
samples, and one further draw read 18.4 dB of isolation. The plan's width budget (2 ps for the
divider) had only been checked without mismatch, and iso_mc had run its samples at tt alone.

Each phase ends on the falling edge of one converter output and starts after the previous phase has
ended on another's, so a width is the difference of two converters' falling-edge delays. Those
delays were 214 to 230 ps at tt and 297 to 359 ps at ss_cold. Each converter was a two-mirror
amplifier, whose output node swung rail to rail on the difference between a pfet mirror's current
and that of an nfet mirror behind a second pfet mirror. At ss_cold the pfet diodes need about 1.2 V,
which left the input pair in triode, and the W = 1 um nfet mirror had the largest threshold
mismatch (20 mV, one sigma). To find the share of each device, a scratch copy of the deck put a DC
source of one sigma of threshold mismatch in series with one gate at a time (nominal ss_cold, ibc
converter). One sigma on the nfet mirror moved the falling edge by 49 ps, and all of the
converter's devices together by 64 ps. On an earlier cut of the kept converter, the same runs on
every latch device and on the P0 and P3 gates moved no converter's falling edge by more than
0.4 ps.

Three designs were run against the mismatch spread (the div2 testbench at high-band centre, with the
first 6 of the fixed-seed samples unless 12 are named):

- Larger mirror devices in the same amplifier (nfet mirror 2/0.3 um, then the pfets at 4/0.3 um as
  well) slowed the output node as much as they improved matching: 22 to 54 ps at tt and 59 to
  201 ps at ss_cold with the nfet mirror alone, and a lost phase in 5 of 6 ss_cold samples with both.
- A 15 to 60 kOhm feedback resistor around the first inverter, to hold the output node near its
  threshold, left the spread at 20 to 86 ps at tt, because the inverter could not hold the node and
  it still swung by 1 V or more.
- A single-mirror amplifier (a pfet mirror and the input pair, with no nfet mirror), its tail at
  W = 9.6, L = 0.5 um, is kept. Its output falls only to the tail node, about 0.3 V at tt and
  0.4 V at ff_hot, so the first stage is a NAND whose 0.6/0.3 um nfet keeps its threshold above that
  level, and EN (run in the Q converters) cuts the converter at that NAND instead of grounding the
  output, which would have drawn 138 uA a converter through the pair. With the pfets at 8/0.2 um it
  read 4.9 to 20.1 ps at tt and 12.4 to 43.9 ps at ss_cold over 12 samples, and one ss_cold sigma
  on each device moved its falling edge by 6 ps in all (the input pair 3 ps, the first stage's pfet
  3 ps).

A wider (4 um) or longer (4/0.3 um) input pair cost headroom at ss_cold and lost phases in 2 of 12
samples. The 8/0.2 um pfets failed at the crossed corner sf_cold (``make crossed``, div2): the
pfet diode left the pair and the tail about 0.4 V, the converter output swung only 0.25 to 1.25 V,
and the outputs were high for 22 % of the period, so no two overlapped and every phase was lost in
the high band. 10/0.2 and 12/0.2 um still failed there (gaps of 102 to 160 ps), and lvt pfets at
4/0.35 and 6/0.35 um passed sf_cold but spread the widths more (66 and 74 ps at ss_cold). The pfets
are now 16/0.2 um. The div2 testbench at the seven crossings (``make build/crossed/div2.txt`` at
de6e421) then reads gaps of 52.4 to 74.1 ps, 72.6 ps or more at sf_cold, and a width_top spread of
0.19 ps at worst, with no phase lost. Its power misses the tt budget at ff_cold (9.13 mW),
ff_hot_slowrc and ss_cold_highv, as it did before.

With this change (at de6e421), div2_width_mc read 4.2 to 23.8 ps at tt, 8.2 to 36.0 ps at
ss_hot, 4.1 to 53.8 ps at ss_cold and 3.0 to 20.6 ps at ff_hot, and no sample lost a phase. The
converter outputs are high for 42 % (ss_cold) to 49 % (tt, ff_hot) of the period, and each phase
still starts on the hold, about 150 ps after the converter output that opens it has risen
(nominal, 1880 MHz clock, 8/0.2 um pfets). The divider took 6.59 mW at tt with the 1880 MHz clock
(6.55 mW before). At ss_cold the
falling edge comes 200 to 240 ps after the latch crossing, and the input pair, the mirror and the
first stage each add a few ps of spread through that delay. A 2 ps spread on every die needs phase
edges that the bench clock itself sets rather than four converters, which is a change of the
divider's architecture, so div2_width_mc stays pending with its best figure.

The low-band noise-figure estimate fell from 11.8 to 5.5 dB at tt with this change. The nf
testbench divides by the conversion loss of its own short run, which read 12.7 dB in the low band
with the previous converters (the nf testbench rerun at 30d3105) and reads 6.4 dB now, near the
duplex testbench's 6.9 dB. Why the short run lost 6 dB with the previous converters has not been
traced.

Under the lock that runs iso_mc's 12 samples at every corner, the divider before this change lost
a gate in 10 of the 12 ss_cold samples, and the other two read 25.3 and 30.1 dB (duplex, cs_swbank
and cs_clkdrv extracted, at 30d3105).

**The latches followed the 760 MHz clock under mismatch at ff_hot.** The div2 testbench's order
count (``order_miss``: of 32 P rises, those that break the P0..P3 order at fM) read 24 or 32 in 6
of the 12 fixed-seed samples at ff_hot, lower low-band edge (760 MHz clock), and 32 in one sample
at the low band's upper edge (920 MHz), and 0 everywhere at tt, ss_hot and ss_cold
(div2_order_mc, ``signoff sim signoff/cadmus_split.toml div2 --corner C --samples 12``, schematic,
at a91ad57). Whole duplex runs at ff_hot, lower low-band edge, stopped in 4 of 12 samples with a
switch gate that never swung (samples 1, 2, 4 and 11, cs_swbank and cs_clkdrv extracted, same
build). No mismatch run had been made in the low band, and the nominal ff_hot point divided.

A scratch copy of the div2 deck for sample 1 with the latch nodes written showed the cause. The
clock at the latch clock pairs is the buffer's soft-limited sine, ±0.46 V differential with
2.8 V/ns at its crossing, so both latches are partly open for about 100 ps around each crossing.
At ff_hot the master regenerates within that time: i - ib swung from +0.25 to -0.35 V within
100 ps of the crossing, the slave, not yet closed, took the new state, and the master, tracking the
slave, flipped back in the same half period. The master then changed state once per clock period,
and P0 and P1 pulsed at the clock rate while P2 and P3 never rose. In sample 3 (the same deck
with the phases written) they came at fM but in reverse order, P3, P2, P1, P0. Each draw's offsets
decided whether the race was won, and the nominal point, though it divided, read 4.0 ps (0.15 %) of
width spread there against 0.3 ps or less elsewhere. With the converters no longer swinging rail
to rail, the clock-activity hold's node fell to 1.03 V in sample 1 while the clock ran.

The clock pair of each latch now has its hold side (MMC2, MSC2) at W = 20 um, twice the track side,
so that at the crossing both latches lean to hold and the slave closes before the master opens.
Scratch copies of the netlist and the div2 deck with the hold sides at 12, 14 and 20 um broke the
order in 3, 0 and 0 of 40 samples at ff_hot, lower low-band edge, and at 14, 20 and 28 um every one
of the 12 samples at every corner and band edge found the ordered sequence from power-up
(``start_cycles``). 20 um, about 1.4 times the narrowest that held, is kept for margin. As built
(the fresh-clone sign-off run at bf52ca8 unless another run is named), div2_order_mc reads 0 in all
192 runs, the nominal width spread at ff_hot, lower low-band edge, is 0.24 ps, div2_width_mc reads
4.1 to 25.0 ps at tt, 7.9 to 35.4 ps at ss_hot, 4.3 to 53.6 ps at ss_cold and 2.7 to 20.5 ps at
ff_hot, and the divider takes 6.62 mW at tt with the 1880 MHz clock (6.59 mW before). The hold's
node stays at 1.27 V or more at ss_cold and 1.32 V or more at tt and ff_hot while the 760 MHz clock
runs (``act_min_v``, 12 samples, lower low-band edge, ``signoff sim`` of div2). Duplex runs at
ff_hot, lower low-band edge, read 28.1 to 28.8 dB of isolation over the 12 samples (``signoff sim``
of duplex with ``--samples 12``, the circuit of 43f9c9f). With the clock stopped the latches rest
balanced, and the I converters, which stay enabled, now rest inside their linear range, so the
stopped macro draws 4.39 mW at tt against 4.08 mW before (clkstop, low-band centre) and 8.35 mW at
ff_hot (lower low-band edge, ``signoff sim`` of clkstop). At the crossed corner sf_cold, 6 of the 24
high-band samples still lose phases, as they did before this change (``signoff sim
benches/crossed.toml div2 --corner sf_cold --samples 12``); the low band there, and ff_cold,
ff_hot_lowv, ff_hot_slowrc and fs_hot at the lower low-band edge, break no order in 12 samples.

Switch voltages
---------------

While a switch is on, its node follows COM, which carries the TX tone, so the switch-node swing is
set by the COM level and cannot be held to 0.2 V within the clock power. The duplex bench therefore
judges the two limits that the swing stood for, from its G, COM and B waveforms. An off switch's
largest gate-to-channel voltage (``vgs_off_max_v``, over the samples where its gate sits on its low
plateau) must stay under the threshold at ff_hot less 0.1 V. An on switch's smallest gate-to-channel
voltage on its high plateau, less the threshold of its own corner (``vov_on_min_v``), must stay above
0.4 V. The threshold is that of one switch finger (W = 5 um, L = 0.15 um) diode-connected at
100 nA W/L, from ``benches/vth.sp``: 0.616 V at tt, 0.610 V at ss_hot, 0.702 V at ss_cold and
0.533 V at ff_hot. The duplex deck carries the same reference device, so ``vov_on_min_v`` uses the
threshold of the corner being run. The off limit is 0.43 V, and the ``switch_vth`` row guards the
ff_hot threshold that it assumes.

**What sets the two figures.** Let VGL and VGH be a gate's low and high plateaus, Vcm the DC level
of the channel (COM and the four switch nodes), a_off the deepest excursion of the lower channel
terminal below Vcm while the gate is low, and a_on the highest excursion of the upper terminal above
Vcm while the gate is high. With Vth the threshold of the corner being run::

   vgs_off_max_v = VGL + a_off - Vcm
   vov_on_min_v  = VGH - a_on - Vcm - Vth

A channel level moves both figures by the same amount, so it can only spend the on-switch margin on
the off switch. The gates help a little, because the switch capacitances pull them along with the
channel. VGL sits 0.03 to 0.08 V below VSS at ff_hot and 0.10 to 0.14 V below it at ss_cold, and VGH
rises up to 0.17 V above VDD at ss_cold. The runs below give the level that each point needs for the
off limit (vgs_off_max_v less 0.43 V) and the level that it allows for the on limit (vov_on_min_v
less 0.4 V). They come from ``signoff sim signoff/cadmus_split.toml duplex --corner C --at band=B
--at fpos=F --samples 0`` with both drawn blocks extracted.

=========================  =============  =============  ==========  ===========
Point                      vgs_off_max_v  vov_on_min_v   Vcm needed  Vcm allowed
=========================  =============  =============  ==========  ===========
ff_hot, high, lower edge   0.596 V        0.954 V        0.166 V     0.554 V
tt, high, centre           0.563 V        0.764 V        0.133 V     0.364 V
ss_cold, high, lower edge  0.499 V        0.556 V        0.069 V     0.156 V
ss_cold, high, centre      0.489 V        0.545 V        0.059 V     0.145 V
ss_cold, high, upper edge  0.476 V        0.568 V        0.046 V     0.168 V
ss_cold, low, upper edge   0.375 V        0.681 V        none        0.281 V
=========================  =============  =============  ==========  ===========

No fixed level serves both ff_hot (at least 0.166 V) and ss_cold (at most 0.145 V). A level in
proportion to VDD fits only between 0.084 and 0.090 of VDD, and only if the excursions stay as they
are. A level that rises with VDD and falls with the threshold would have more room, but it still has
to reach the channel, which the first attempt below shows to be the hard part.

**COM carries the TX tone and a step at every hand-over.** The worst off sample (ff_hot, high band
lower edge) belongs to switch 1 in the dead time after G0 falls and before G1 rises, where COM
reaches -0.643 V. Two parts make this up. The first is the TX tone. Its amplitude is sqrt(2P/G),
where P is the TX power that COM takes and G is the real part of COM's admittance at the TX
frequency, whatever the match in front of COM. The second is a step at each hand-over. While all
four switches are open, the TX arm keeps driving COM's few hundred femtofarads, which adds lines at
4fM, 8fM and 12fM (0.12, 0.07 and 0.04 V) and takes COM 0.15 to 0.2 V past the tone. COM's
admittance was taken from the TX pin voltage, the TX source and the TX arm's inductor model in the
same runs:

=========================  ============  ========  =======  =======
Point                      COM at TX     1/G       P        Tone
=========================  ============  ========  =======  =======
ff_hot, high, lower edge   31 - j54 ohm  126 ohm   0.80 mW  0.449 V
tt, high, centre           27 - j49 ohm  115 ohm   0.74 mW  0.411 V
ss_cold, high, upper edge  28 - j47 ohm  106 ohm   0.71 mW  0.387 V
ss_cold, low, upper edge   36 - j23 ohm  51 ohm    0.87 mW  0.298 V
=========================  ============  ========  =======  =======

A resistive 40 ohm COM would carry 0.25 V at 0.8 mW. The reactance comes from the products of the
commutation above f0, the upper sideband at f0 + 2fM first. The switch nodes terminate them in a few
hundred femtofarads, so their reactance adds in series with the forward load, and in the high band
it is twice what it is in the low band.

**A lower COM level buys little on its own.** With the sheet's r_com at 30 ohm, the tone at ff_hot,
high band lower edge, fell from 0.451 to 0.397 V, but ``vgs_off_max_v`` only from 0.618 to 0.591 V,
because the hand-over steps did not shrink (the same command with ``--schematic``). Ron would have
to fall by the same factor, which needs switches a third wider, and the clock path (15.8 mW against
16 mW) has no room for them. Taking the TX arm's 6 nH out gave 0.570 V at the same point and cost
0.77 dB of IL (7.26 to 8.02 dB, schematic).

**Attempt: a channel DC level.** Biasing COM alone cannot work, because every switch node returns to
VSS through its IF inductor, and an on switch ties COM to it. The attempt therefore moved the VSS
end of the four IF inductors and of the star inductor to a node held at k VDD by a poly divider
(180 kOhm in all, 10 uA) and 374 pF of MIM. It also put 374 pF in series between the RX low-pass and
the RX pin, and 198 pF between the ANT shunt arm and the ANT pin. The two blocks in the IF loop add
43 ohm of capacitive reactance at 20 MHz, about twice the inductive reactance of the RX low-pass and
the IF returns. That is 0.47 mm2 of MIM, fifteen times the diplexer's. Once the RX path is blocked
COM settles on a level of its own, so these runs started every channel node at the divider's level
and settled for 400 ns. The netlists were changed by hand and the duplex deck ran with
``t_settle=400n``, on the schematic, at the two worst points for the two rows:

=============================  =========  =========  =========  =========  =========  =========
Point                          ff_hot, high, lower edge         ss_cold, high, centre
-----------------------------  -------------------------------  -------------------------------
Figure                         as built   k = 0.006  k = 0.087  as built   k = 0.006  k = 0.087
=============================  =========  =========  =========  =========  =========  =========
switch nodes, DC               -0.001 V   -0.012 V   0.130 V    0.000 V    -0.013 V   0.109 V
COM, DC                        0.037 V    0.097 V    0.238 V    0.025 V    0.063 V    0.191 V
``vgs_off_max_v``              0.618 V    0.600 V    0.536 V    0.508 V    0.512 V    0.424 V
``vov_on_min_v``               0.956 V    0.944 V    0.723 V    0.621 V    0.565 V    0.420 V
CL                             8.00 dB    8.90 dB    9.13 dB    7.87 dB    8.76 dB    9.15 dB
IL                             7.26 dB    7.06 dB    6.86 dB    6.94 dB    7.04 dB    7.29 dB
iso                            28.3 dB    29.4 dB    29.6 dB    37.1 dB    35.5 dB    37.4 dB
=============================  =========  =========  =========  =========  =========  =========

The "as built" columns are the unchanged macro on the standard deck. The blocks alone cost about
0.9 dB of CL. Raising the switch nodes by 0.12 to 0.14 V lowered ``vgs_off_max_v`` by only 0.064 V
at ff_hot but ``vov_on_min_v`` by 0.221 V (0.088 and 0.145 V at ss_cold), because COM rectifies the
TX swing and sits 0.08 to 0.11 V above the switch nodes once it has no DC path of its own. The trade
is worse than one for one, so the window above closes further. The attempt is not in the design.

**Attempt: capacitance at the switch nodes and at COM.** The first part lowers the tone. The cs_qnet
sheet gained ``c_x``, a capacitance that every switch node carries, with the IF inductor made
smaller to resonate it at f0 (41 to 14 nH) and the low-band banks grown to match. At ff_hot, high
band lower edge, c_x of 0.5, 1, 2 and 3 pF gave a ``vgs_off_max_v`` of 0.563, 0.514, 0.487 and
0.484 V, as 1/G fell from 126 to 89, 73, 56 and 47 ohm. CL improved at every value and IL up to 2 pF
(schematic). The second part removes the steps. A 1 pF MIM at COM holds it through the hand-over,
and the TX arm's 6 nH came out, because its current drives the steps. With c_x at 1.5 pF, the whole
runs gave the figures below (both drawn blocks extracted, each cell as built and with the change,
on a branch of the sheets that was not kept):

=========================  =============  =============  ===========  ===========  ===========
Point                      vgs_off_max_v  vov_on_min_v   CL dB        IL dB        iso dB
=========================  =============  =============  ===========  ===========  ===========
ff_hot, high, lower edge   0.596, 0.387   0.954, 1.166   7.96, 7.09   7.21, 7.62   29.3, 38.9
tt, high, centre           0.563, 0.314   0.764, 0.931   7.86, 7.48   7.02, 8.13   33.2, 44.8
ss_cold, high, centre      0.489, 0.252   0.545, 0.717   8.11, 7.94   7.30, 8.77   37.6, 48.7
ss_cold, high, upper edge  0.476, 0.234   0.568, 0.720   8.31, 8.37   7.69, 9.34   38.5, 51.7
ss_cold, low, upper edge   0.375, 0.186   0.681, 0.776   7.36, 9.10   7.05, 8.97   27.3, 32.8
ss_hot, low, upper edge    0.383, 0.229   0.713, 0.851   7.64, 9.48   7.37, 9.40   27.7, 33.5
ff_hot, low, lower edge    0.502, 0.353   1.040, 1.231   7.42, 7.44   6.64, 6.95   20.6, 30.0
=========================  =============  =============  ===========  ===========  ===========

Both switch rows are met with room at every point run, and isolation rises by 5 to 13 dB, which
lifts the worst low-band point of the isolation row from 20.6 to 30.0 dB. IL is worse at every
point, by 0.3 to 2.0 dB, because COM now looks like 11 to 18 - j25 to j29 ohm in the high band,
which the TX arm no longer matches (COM takes 0.49 to 0.62 mW). The low band pays for c_x 4.3 times
over, since the IF inductor is shared by both bands, and its CL at the slow corners rose by 1.7 to
1.8 dB. The sum is worse, so the change was taken back.

**Attempt: switch-node capacitance with an IF inductor per band.** A band bank on c_x alone would
not have helped the low band, because it pays for the inductor that resonates c_x, not for c_x
itself. The IF inductor of every switch node is therefore split in two. A tap switch (nfet, gate on
``rng`` like the bank switches, source on VSS) shorts the lower part in the high band, where the
upper part ``l_if`` resonates c_x on top of the branch's own susceptance at 910 MHz. In the low band
the whole inductor returns the IF current. B2 and B3 keep the former 41.2 nH there, and their
low-band banks shrink by c_x. B0 and B1 keep their high-band capacitance in the low band and lose
their banks, which sets their whole inductors. With c_x at 1 pF, ``l_if`` is 17.6 nH and the whole
inductors come to 37.0, 47.6, 41.2 and 41.2 nH for B0 to B3. The tap switch sits in the DC path of
the IF return, so its terminals cannot be held at VDD like a bank switch's. While it is off its drain
follows about half of the switch-node swing with the gate at VSS, which stays under threshold. It is
sized for a Q of 60 against ``l_if`` (716 um, 1.7 ohm at ss_hot), because it carries the whole
inductor current in the high band, and its 0.35 pF of off capacitance is taken into the lower part.
COM and the TX arm are as in the build it started from (3 nH, no capacitor at COM).

In the high band 1/G falls from 103 to 126 ohm to 75 to 79 ohm, and the TX tone at COM from 0.41 to
0.45 V to 0.35 to 0.37 V. Without a capacitor at COM, COM under TX looks like 27 to 36 - j23 to j38
ohm at every point run, close to what the 3 nH arm was set for, and it takes 0.83 to 0.91 mW against
0.80 to 0.92 mW before. The arm therefore needs no new match, and its dissipation stays at 0.36 dB.
That build (3 nH) and this one gave the figures below, from ``signoff sim
signoff/cadmus_split.toml duplex --corner C --at band=B --at fpos=F --samples 0`` with both drawn
blocks extracted, the second figure of each pair on a branch of the cs_qnet sheet that was not kept:

=========================  =============  =============  ===========  ===========  ===========
Point                      vgs_off_max_v  vov_on_min_v   CL dB        IL dB        iso dB
=========================  =============  =============  ===========  ===========  ===========
ff_hot, high, lower edge   0.585, 0.502   0.942, 1.056   7.98, 7.47   7.30, 6.24   29.3, 35.2
tt, high, centre           0.573, 0.460   0.783, 0.843   7.74, 7.69   6.75, 6.32   33.1, 39.3
ss_cold, high, centre      0.469, 0.367   0.564, 0.594   8.01, 8.10   6.93, 6.89   37.5, 48.8
ss_cold, high, upper edge  0.473, 0.361   0.571, 0.594   8.20, 8.47   7.07, 7.31   39.3, 51.5
ss_hot, high, centre       0.491, 0.402   0.619, 0.665   8.02, 8.19   7.10, 7.06   37.3, 47.2
ss_hot, high, upper edge   0.493, 0.395   0.613, 0.674   8.21, 8.53   7.26, 7.50   38.9, 49.4
ss_cold, low, upper edge   0.374, 0.325   0.672, 0.664   7.36, 7.33   6.86, 6.78   27.0, 27.8
ss_hot, low, upper edge    0.385, 0.368   0.721, 0.733   7.65, 7.60   7.19, 7.09   27.3, 28.2
ff_hot, low, lower edge    0.513, 0.508   1.048, 1.050   7.40, 7.33   6.82, 6.69   20.9, 21.3
tt, low, centre            0.442, 0.428   0.858, 0.878   7.01, 6.88   6.22, 6.06   26.4, 27.2
ff_hot, low, centre        0.512, 0.465   1.087, 1.096   7.11, 6.98   6.33, 6.15   24.1, 24.8
=========================  =============  =============  ===========  ===========  ===========

Isolation rises at every point, by 0.4 to 12.2 dB, and ``vgs_off_max_v`` falls at every point, by
0.005 to 0.11 V. The low band no longer pays for c_x, and its CL falls by 0.03 to 0.13 dB and its IL
by 0.08 to 0.18 dB. The high band gains most at tt and ff_hot, where IL falls by 0.43 and 1.06 dB.
The cost sits at the slow corners in the high band. Each node tank adds 2 c_x of susceptance slope,
which at the upper edge (960 MHz) is about 12 % of the 197 ohm port level. CL rises by 0.09 and
0.17 dB at the centre (ss_cold and ss_hot) and by 0.27 and 0.32 dB at the upper edge, where it reads
8.53 dB at ss_hot, the worst cl_high point among those run. IL at the upper edge rises by 0.24 dB at
both corners, to 7.50 dB at ss_hot. The off row still misses at ff_hot in both bands (0.50 and
0.51 V at the lower edges). The worst sample still falls in a hand-over, with no gate above half of
VDD and COM at -0.53 V. Away from the hand-overs the figure is 0.44 to 0.45 V.

c_x and the tap width were chosen from duplex runs as above. With c_x at 1.5 pF, ``vgs_off_max_v``
read 0.497 V at ff_hot, high band lower edge, and 0.431 V at tt, high band centre, but ss_cold, high
band upper edge, read 8.70 dB of CL and 7.66 dB of IL. Tap switches at half the width (a Q of 30,
like the banks) cost 0.12 to 0.17 dB of high-band CL against the Q of 60 (tt centre and ff_hot lower
edge, c_x at 1.5 pF). c_x at B0 and B1 alone, the high-pass branches that pass the upper sideband to
the star, unbalanced the four nodes, and ff_hot, high band lower edge, read 8.92 dB of CL, 7.73 dB
of IL and 23.0 dB of isolation.

**A capacitor at COM trades IL for the off row.** The same network with c_x at 1.5 pF, tap switches
at a Q of 30 and attempt B's 1 pF MIM at COM (3 nH kept) met 0.43 V at every high-band point run
(0.237 to 0.419 V), but not at ff_hot, low band lower edge (0.455 V). The capacitor halves COM's real
part in the high band, to 11 to 13 - j24 to j27 ohm at the centre and upper edge, and IL rose to 8.01
(tt, centre), 8.81 and 9.53 dB (ss_cold, centre and upper edge). A match for that level, with the
series inductor at 5 nH and 2 pF from TX to VSS, brought tt, high band centre, from 8.01 back to only
7.41 dB, and the diplex bench (``signoff sim signoff/cadmus_split.toml diplex --corner tt --samples
0``, schematic) gave 1.06 dB of arm dissipation against the 0.5 dB limit. A Q = 10 inductor that
cancels 25 ohm of reactance at a 12 ohm real part loses about 0.8 dB on its own. All these figures
are duplex runs as above, both drawn blocks extracted.

**What the cs_qnet bench sees.** ``signoff sim signoff/cadmus_split.toml qnet --corner tt --samples
0`` (schematic) loads each sequence with the network's own upper-sideband impedance, not with the
products that the node tanks short, so it shows their cost without their gain:

=============================  ======================  ======================
Row, high band                 Before                  c_x = 1 pF
=============================  ======================  ======================
qnet_loss                      1.92 to 2.03 dB         2.48 to 2.55 dB
qnet_loss_spread               2.20 to 3.39 dB         1.05 to 2.76 dB
qnet_phase                     7.4, 2.7, 11.4 deg      7.0, 7.9, 16.2 deg
qnet_ports                     15.5 to 19.4 %          10.8 to 12.9 %
qnet_mode_rl                   34.9 dB                 39.7 dB
=============================  ======================  ======================

The phase errors are given for the lower edge, centre and upper edge. In the low band the rows move by
up to 2.1 degrees, 0.21 dB and 0.4 %, and qnet_mode_rl goes from 24.3 to 24.8 dB.

**Outcome.** None of the three attempts is in the design, and switch_off stays pending. A channel DC
level cannot close it. No fixed level fits both rows, the level costs 0.47 mm2 of MIM and 0.9 dB of
CL, and the on switch loses more of its margin than the off switch gains. Switch-node capacitance
with an IF inductor per band lowers the TX tone at COM without the low band paying for it, raises the
isolation at every point run and lowers IL at most of them, but the off row still reads 0.51 V at
ff_hot, low band lower edge, the isolation row's worst point moves by only 0.4 dB (21.3 dB), and
cl_high's worst point moves away from its limit (8.21 to 8.53 dB at ss_hot, upper edge), as does
qnet_loss in the high band. It also adds four tap switches of 716 um on ``rng``, whose settling was
not checked, and four inductors. We keep it as the most promising starting point rather than as a
fix. What remains for the off row is the step at each hand-over. A capacitor at COM removes it but
halves COM's real part under TX in the high band, which a TX arm of Q = 10 inductors cannot match
within its 0.5 dB dissipation limit. Closing the row needs COM held through the dead time by
something that its TX load does not see, such as a shorter dead time at ff_hot, or a COM capacitor
that a band-switched inductor resonates at the high-band TX frequency, and the upper-edge loss of
the node tanks at the slow corners must be won back before cl_high can close.

The first two attempts ran with 6 nH in the TX arm, as the design has, and the third with 3 nH
(see the TX arm's dissipation under Quadrature network), which moves the off-switch figure by 17 mV
or less in duplex runs at tt and ss_hot.

Layout
------

cs_swbank
~~~~~~~~~

cs_swbank is drawn by ``layout/cs_swbank.tcl`` from two-finger nfet pairs of the PDK's generator
(COM, gate, B, gate, COM) in two rows. The upper row repeats the finger order 0123 and the lower row
3210, so the four switches share one centroid and COM strips are shared between switches. The COM
bus runs between the rows and the B buses on the outer sides, mirrored between the rows, with
fourth-metal straps joining each B's two buses. Dummy pairs at both row ends have every terminal on
VSS, and a p-tap guard ring and a p-tap strip under the COM bus tie the substrate. The finger count
and width are variables at the top of the script.

``signoff run signoff/cs_swbank.toml`` passes DRC and LVS on the 1700 um2 block. Extracted, COM
carries 170 fF (30.7 fF to each B), each B 93 to 98 fF and each gate 58 to 60 fF. The on-resistance
row reads 4.77 ohm at tt and 6.70 ohm at ss_hot extracted, against 5.64 and 7.55 ohm on the
schematic.

**The dummy fingers were counted as a fifth device.** The first layout continued the shared
diffusion into end dummies with both strips on COM and the gate on VSS, and LVS reported five
nfet_01v8 against four, because a dummy is dropped only when all four terminals share one net. The
dummy pairs now sit on their own diffusion, one diffusion space (0.27 um) from the end strips, with
every terminal on VSS.

**Second metal along every finger added coupling from COM to B.** With second metal and vias over
the full 5 um of each source and drain strip, the extracted netlist gave 44 fF from COM to each B.
First metal now carries the current along the finger, and second metal with its vias covers only the
2.2 um at the end where each strip leaves the diffusion. The coupling fell to 30.7 fF per switch.

**Neighbouring B paths coupled twice as strongly as B3 and B0.** The first order (0123 3210 in both
rows) gave B1 to B2 and B2 to B3 about 18.8 fF against 8.9 fF for B3 to B0 (extracted). The upper
row now repeats 0123 and the lower row 3210, and grounded second-metal shields run between the B
strips out to the guard ring. Neighbouring pairs now couple 14.1 to 14.3 fF and B3 to B0 6.7 fF. The
remainder comes from the bus order and the fourth-metal straps, which two rows cannot balance.

**Devices sat more than 15 um from a substrate contact.** Once the bus region grew, Magic's full
rules flagged LU.2 on the inner edges of both rows, whose only tap was the guard ring. A p-tap strip
on VSS now runs under the COM bus between the rows.

**The extracted on-resistance reads about 0.9 ohm low.** The kit's xschem symbol gives each switch
nrd and nrs, which add about 0.9 ohm at tt (5.66 against 4.79 ohm in a bare ngspice run). Magic's
extracted fingers have no such terms, and with capacitance-only extraction the wiring adds no
resistance either. So the extracted 6.70 ohm at ss_hot is optimistic against the schematic's
7.55 ohm, and a hand estimate adds 0.6 to 1 ohm of contacts, vias and buses. Magic's resistance
extraction is not usable here, because it places each finger's terminal at one point of its
local-interconnect strip.

**The wire loads between blocks stay.** Neither layout holds the wires from the drivers to the
switch gates, from the switch nodes to the network, or from COM to the diplexer, so the estimated
``cw_*`` loads of those wires stay in the top cell with both blocks extracted.

cs_clkdrv
~~~~~~~~~

cs_clkdrv is drawn by ``layout/cs_clkdrv.tcl`` with the PDK's Magic device generators, each
device in its own guard ring. The four chains are stacked, and chains 1 and 3 are mirrored, so
neighbouring chains share their nfet or their pfet side. Each chain runs from its P input on the
west edge to its G output on the east edge, and every G wire inside the block has the same shape
and length. Sources reach the metal2 rails, which meet metal3 straps at both ends. The stage outputs
leave each device on a metal2 bus and join on metal3, and the links from stage to stage run on
metal2 between the pfet and nfet rows.

======== ====== ======================== ===========
Port     Layer  Edge                     Order
======== ====== ======================== ===========
P0..P3   metal2 west                     P0 at the top
G0..G3   metal2 east                     G0 at the top
VDD      metal3 straps at both ends      
VSS      metal3 straps at both ends      
======== ====== ======================== ===========

The inner nodes S1_i, S2_i and S3_i are labelled on their metal2 links, so the testbench can
probe them in the extracted netlist as in the schematic.

``signoff run signoff/cs_clkdrv.toml`` passes DRC and LVS on the 3578 um2 block and simulates the
clkdrv testbench on the extracted netlist (capacitance only) at the upper high-band edge. The switch
bank enters that configuration as its schematic netlist. The block keeps its first sizes (p8/n4,
p18/n11.5, p42/n18, p84/n28), because the chain re-centred on the drawn bank (below) cost the
whole macro its typical conversion loss. The re-centred chain (3497 um2) read 28.4, 22.9, 22.1 and
26.7 ps of dead time extracted in the same run.

======== ================= ================= ============== ==============
Corner   Dead time, sch.   Dead time, ext.   Power, sch.    Power, ext.
======== ================= ================= ============== ==============
tt       22.1 ps           22.5 ps           7.45 mW        8.41 mW
ss_hot   14.4 ps           14.8 ps           5.96 mW        6.71 mW
ss_cold  19.0 ps           16.5 ps           5.70 mW        6.46 mW
ff_hot   20.0 ps           20.7 ps           9.62 mW        10.82 mW
======== ================= ================= ============== ==============

**The drawn switch bank closed the dead time at ss.** In the whole sign-off, where the clkdrv
testbench loads the extracted drivers with the extracted switch bank, the dead time at 0.15 V read
4.4 ps at ss_hot in the low band (limit 10 ps), the G rise 54.7 ps and fall 50.5 ps at tt (limit
50 ps each) and the power 9.18 mW at tt. With the schematic bank as the load, the same point read
12.3 ps. The drawn bank adds 58 to 60 fF of wiring to each gate, couples each gate to COM and its
own B node, and couples neighbouring gates to each other (15 fF from G0 to G1, 11.8 fF from G0 to
G3), so the last stage saw more load than it was sized for. The sizes were re-centred on the drawn
bank in three attempts. Each trial chain was drawn with ``layout/cs_clkdrv.tcl``, extracted with
``signoff extract`` and run in the clkdrv deck of ``signoff sim signoff/cadmus_split.toml clkdrv``
with the extracted bank, keeping only the 65 ps pass and a 2 ps step to save time (at the old sizes
this read 4.32 ps, 54.7, 50.5 ps and 9.19 mW against ``signoff sim``'s 4.36 ps, 54.7, 50.5 ps and
9.18 mW). Dead time is the smallest of ss_hot, low band, fpos -1; rise, fall and power are at tt,
upper high-band edge. Stage sizes are pfet/nfet in um, first stage first.

=============================== ======== ======= ======= ======== ==================
Chain                           Dead ss  Rise tt Fall tt Power tt Note
=============================== ======== ======= ======= ======== ==================
8/4, 18/11.5, 42/18, 84/28      4.3 ps   54.7 ps 50.5 ps 9.19 mW  before
8/4, 18/11.5, 42/18, 84/36      18.9 ps  56.0 ps 42.8 ps 9.41 mW  attempt 1
8/4, 18/11.5, 42/18, 100/28     -2.5 ps  49.4 ps 52.4 ps 9.61 mW  attempt 1
8/4, 18/11.5, 50/18, 84/28      15.5 ps  55.2 ps 49.4 ps 9.37 mW  attempt 1
8/4, 18/11.5, 50/18, 104/34     20.6 ps  49.9 ps 45.1 ps 10.07 mW attempt 1
8/4, 18/11.5, 42/22, 96/30      --       49.4 ps 49.6 ps 9.68 mW  attempt 1, tt only
8/4, 12/11.5, 36/24, 96/30      13.1 ps  49.9 ps 51.2 ps 9.38 mW  attempt 2
8/4, 12/9, 36/20, 96/30         5.8 ps   50.7 ps 51.2 ps 9.22 mW  attempt 2
8/4, 10/9, 38/22, 98/30         --       50.4 ps 50.9 ps 9.25 mW  attempt 2, tt only
8/4, 18/13, 42/18, 84/30        14.0 ps  55.4 ps 48.3 ps 9.31 mW  attempt 3
8/4, 18/13, 42/17, 84/29        14.0 ps  55.6 ps 49.4 ps 9.24 mW  attempt 3
8/4, 18/13, 40/17, 84/30        12.8 ps  55.7 ps 48.7 ps 9.23 mW  attempt 3, best
=============================== ======== ======= ======= ======== ==================

Attempt 1 worked on the last stages alone. A wider last nfet is the strongest lever on the dead
time (1.8 ps per um at ss_hot) because it shortens the G fall to 0.15 V, and it also sets the fall
time; a wider last pfet sets the rise (0.34 ps per um at tt) and costs dead time. The chains that
brought both edges under 50 ps took 9.68 mW or more, and the clock path row p_clk (15.8 mW of
16 mW at tt) leaves the drivers about 0.2 mW.

Attempt 2 tried to pay for the wider last pfet with a smaller stage-2 pfet, which also puts the
dead-time skew in the front end (4.5 ps per um at ss_hot). Against the frontier of the other trial
chains, the sum of rise and fall at tt stays near 101 ps at 9.2 to 9.4 mW, so no chain near the
first sizes' power brings both under 50 ps. The small stage-2 pfet also leaves S2 short of its rail at ss in the
high band again: ``settle_pct`` read 2.1 to 7.6 % at ss_hot and 2.8 to 10.5 % at ss_cold (limit
1 %, stage-2 pfets of 11 and 12 um), the fault that the p18 stage 2 was chosen to cure.

Attempt 3 keeps the front end and the last pfet and moves the dead time with the cheapest widths:
the stage-2 nfet (11.5 to 13 um, 3.7 ps per um at ss_hot for 0.03 mW per um) and the last nfet (28
to 30 um), which also brings the fall under 50 ps. The stage-3 pfet and nfet (42/18 to 40/17) give
back part of the power. The finger counts follow the 7 um rule of ``cells/cs_clkdrv_sweep.py``: the
last nfet is 5 fingers of 6 um, and the block shrinks to 3497 um2 because the tallest nfet finger
is now 6.5 um. Wider fingers did not help: drawing the old sizes with 8 to 10.5 um fingers (p84 as
eight fingers, n28 as three) read 9.21 mW against 9.19 mW, with the G wiring at 24.0 against
23.5 fF, because the stripe and bus capacitance scales with the device width rather than with the
finger count. ``cells/cs_clkdrv_sweep.py --bank extracted`` now loads a trial chain with the drawn
bank.

The best chain, p8/n4, p18/n13, p40/n17, p84/n30, in ``signoff sim signoff/cadmus_split.toml clkdrv
--samples 0`` (extracted drivers into the extracted bank, 65 ps gap, worst over band 0/1 and fpos
-1/1 at each corner):

======== =============== ======== ======= ======= ========= ==============
Corner   Dead time       Settle   Rise    Fall    Power     Power, before
======== =============== ======== ======= ======= ========= ==============
tt       22.7 to 23.0 ps 0 %      55.7 ps 48.6 ps 9.23 mW   9.18 mW
ss_hot   12.8 to 16.9 ps 0.77 %   71.2 ps 64.4 ps 7.36 mW   7.35 mW
ss_cold  17.4 to 18.7 ps 0 %      75.0 ps 55.1 ps 7.12 mW   7.10 mW
ff_hot   20.6 to 20.9 ps 0 %      50.3 ps 48.7 ps 11.79 mW  11.71 mW
======== =============== ======== ======= ======= ========= ==============

Dead time is the range of ``dead_min_ps`` and ``dead_max_ps`` over the four points, the others are
the worst point; power is at the upper high-band edge. The rows judge rise, fall and power at tt
only. The smallest dead time is at ss_hot in the low band (12.8 ps, 4.4 ps before), the largest
at tt (23.0 ps), and the fall at tt meets its row (48.6 ps). The drivers take 0.05 mW more
at tt than before, inside the 0.2 mW that p_clk leaves.

**The longer dead time cost the typical conversion loss.** In the whole sign-off with this chain and
the TX arm at 3 nH (``bash .ci/run`` on a clean clone at commit a60892f), main_tt failed. The duplex runs at tt read 7.05 dB of CL at the low-band centre
(limit 7 dB) and 7.93 dB at the high-band centre, against 6.94 and 7.86 dB in the last whole run with
the first sizes and 6 nH. Single duplex runs at tt, band centres, both blocks extracted (``signoff sim
signoff/cadmus_split.toml duplex --corner tt --at band=B --at fpos=0`` on copies of the sheets with
each combination), separate the two changes:

=============================  =================  =================
Build                          CL, low centre     CL, high centre
=============================  =================  =================
first sizes, 6 nH              6.93 dB            7.86 dB
first sizes, 3 nH              7.01 dB            7.75 dB
re-centred chain, 6 nH         7.02 dB            7.99 dB
re-centred chain, 3 nH         7.05 dB            7.93 dB
=============================  =================  =================

The re-centred chain adds about 6 ps of dead time at tt, which costs 0.09 to 0.13 dB of CL, and main
at typical has no room for it. The gap rule of the plan (ss near its 10 ps floor, ff_hot keeping
10 ps) therefore cannot hold together with main_tt on the present network, and the drivers keep
their first sizes. clkdrv_dead_min (4.4 ps at ss_hot), clkdrv_rise and clkdrv_fall stay pending,
and the width spread below applies to the re-centred chain only.

**The re-centred chain's width spread missed by one sample.** In the mismatch run (``signoff sim
signoff/cadmus_split.toml clkdrv --corner tt --at band=1 --at fpos=0 --samples 12``, both blocks
extracted) the width spread reads 0.94 to 4.92 ps (limit 4.5 ps, sample 8 alone is over, mean
2.46 ps) and the skew spread 0.85 to 3.20 ps. The same run at the old sizes reads 0.94 to 4.25 ps
(mean 2.33 ps) and 0.83 to 2.52 ps. The last nfet went from four fingers to five, so the extracted
netlist has four more devices and the fixed seed hands different draws to the same devices; the
samples cannot be compared one by one. A second draw (``--seed 2``) reads 0.64 to 4.22 ps at the
new sizes (met) and 1.55 to 3.74 ps at the old ones. Over both draws the mean is the same (2.32
against 2.41 ps), but the samples scatter more at the new sizes (standard deviation 1.16 against
0.75 ps), so the margin under 4.5 ps is thinner than before and the default draw misses. The
first stage still sets the spread (see "The first stage set the width spread" above); the stage-2
nfet and the last nfet that move the dead time have not been sized for it yet.

**The G rise still misses at tt.** With the re-centred chain the rise read 55.7 ps against 50 ps,
and it was the only clkdrv row besides the power budget that missed. Per chain, the extracted drivers at the old sizes
take 0.69, 1.36, 2.48 and 4.66 mW in stages 1 to 4 at tt (sources split per stage in the extracted
netlist). Stage 4 charges G, whose load is now about 204 fF of switch gate, 59 fF of bank wiring,
20 fF of wire to the bank and 23.5 fF of driver wiring, plus the last stage's own drains; stage 3
charges the last stage's gates. A 10 % faster rise needs a last pfet of about 100 um, which adds
about 0.4 mW in stages 3 and 4 together, and the front end cannot give that back: it holds 2 mW, its
first stage is fixed by the width spread and its stage-2 pfet by the settling at ss. So the rise
row needs 0.4 to 0.5 mW of headroom in the clock path (the divider, or the p_clk limit), or a
lighter gate load from the switch bank (its gate wiring and the gate-to-gate coupling), or a change
of topology such as a separate pre-driver for the last pfet. It stays pending with the power budget
and the dead time.

**The drawn wiring adds 1 mW.** At the first sizes the extracted drivers took 8.41 mW at tt
against 7.45 mW on the schematic, both into the schematic bank. Most of it is the capacitance of the finger stripes and output buses inside each device
row, which every chain pays on S2, S3 and G. The G rise at tt stayed at 48.4 ps.

Benches and netlists
--------------------

**The IIP3 product read a settling floor.** The lower third-order product lands at 5 MHz, one bin
above DC in the 200 ns window. With the 60 ns settling of the duplex bench, the 5 MHz bin at tt,
high-band centre, read -68.5 dBm with -15 dBm tones and -68.7 dBm with -10 dBm tones, so it was not
following the tones at all. After 260 ns of settling it read -76 dBm. The band-switch bias nodes
charge through 21 kOhm from the supply ramp, which is the likeliest slow path, but this was not
isolated by a run of its own. The iip3 bench now settles for 200 ns. With that, and the network
before its last retune, the worst high-band points (upper edge at ss_hot and ss_cold) read +3.7 and
+3.5 dBm, where the 60 ns runs had read -0.25 and +0.9 dBm. The final network reads +2.9 dBm at
ss_cold, upper edge, which stays on the pending list.

**The 5 MHz bin does not follow a third-order slope.** On the 200 ns bench at tt, high-band centre,
the bin read 41.95, 42.28 and 41.69 dB below the tones with -20, -15 and -10 dBm per tone. A third-order
product would have moved by 20 dB over that range, so the bin holds a product that is linear in the
tones, most likely the tones' own switch-on transient still decaying through the IF path. The bin
only bounds the third-order product from above, so ``iip3_dbm`` is a lower bound on the input
intercept, not a measurement of it. Separating the two needs a longer settle or a window that starts
the tones earlier, and is still open.

**The TX offset moved the conversion loss.** The duplex bench offsets TX from f0 + fM by one bin, so
that the TX-made output at ANT and the ANT tone sit in different bins. On the first 10 MHz grid the
offset was +10 MHz and the high-band conversion loss at tt, band centre, read 7.91 dB, against 7.34 dB
with the old 5 MHz offset and 7.54 dB with TX switched off (``signoff sim`` with ``p_tx=-100``, same
window). Reverse transmission moved from -18.9 dB (TX off) to -16.0 dB (5 MHz) and -22.2 dB (10 MHz).
TX at 0 dBm swings COM by several hundred millivolts and modulates the switches, so products of ANT
with TX and its own outputs land on the IF and reverse bins, and their phase depends on the offset.
There is no offset that removes them, because TX at exactly f0 + fM puts its output on the ANT bin. We
keep the plan's one-bin offset, and the figures include this effect of a 0 dBm TX.

**A TX tone below f0 + fM put its second harmonic on the IF bin.** At the upper band edges the offset
was first -10 MHz, to keep TX inside its band. The TX leak at RX then sits at 10 MHz, and its second
harmonic at 20 MHz, exactly on the IF bin. The low-band upper edge at tt read 2.40 dB of conversion
loss, below the 3 dB that a lossless four-path mixer allows, and 19.5 dB with only the supply set back
to typical in the loss audit. TX now sits 10 MHz above f0 + fM at every point. At the upper edges this
is 10 MHz above the TX band, and IL is read at f0 + 10 MHz, 10 MHz past the band edge. A TX-only
product lands on the IF bin only if a multiple of 20 MHz + offset equals 20 MHz, which a +10 MHz
offset never meets. The iip3 bench follows the same rule for its 10 MHz bin (TX 70 MHz above f0 + fM,
100 MHz below it at the upper edge).

**The IIP3 bin held a start-up transient, not a third-order product.** With the tones moved to f0 and
f0 + 10 MHz on a 10 MHz grid, the lower product bin (10 MHz at RX) read the same level at -25 and
-15 dBm per tone, a slope of 0.05 dB/dB (``iip3_slope`` at tt, high-band centre). Runs that tell the
sources apart, all at tt, high-band centre, -25 dBm per tone, with the bin level at RX:

.. list-table::
   :header-rows: 1

   * - Run
     - 10 MHz bin at RX
   * - 60 ns of settling, TX at 0 dBm
     - -67.6 dBm
   * - 60 ns of settling, TX off
     - -69.1 dBm
   * - 160 ns of settling
     - -72.6 dBm
   * - 360 ns of settling
     - -82.8 dBm
   * - 60 ns, band-switch bias resistors ten times smaller
     - -69.4 dBm
   * - 60 ns, largest time step 4 ps instead of 10 ps
     - -69.8 dBm

The bin does not follow the tones or TX, and it decays with time, so it is a start-up transient. A
run that saved the network's inner nodes found it: the band-switch bias line ``rng`` still sat at
1.33 V at 160 ns and 1.62 V at 360 ns, because its 2 um pfet must charge every off switch's MIMs
through 13 resistors of 21 kOhm. The bias nodes carry a 10 MHz component of -14 to -21 dBm, which
the MIMs couple into the network. Smaller resistors alone did not help, because the driver then
limits. The fix is in cs_qnet: a driver for ``rng`` sized for the load, and bias time constants well
under the 60 ns of settling.

**The IIP3 bin held the beat of the two tones.** With tones at f0 and f0 + 10 MHz the lower tone
converts to 20 MHz, twice the spacing, so the lower third-order product (2 x 20 - 30 MHz) and the
beat of the tones (30 - 20 MHz) share the 10 MHz bin. COM is single-ended, so the even-order
products of the four paths add at RX instead of cancelling. We told the sources apart at tt,
high-band centre, with the iip3 deck of ``signoff sim ... --schematic`` edited and rerun in plain
ngspice on the schematic. Six runs at each level advanced the lower tone's phase and retarded the
upper tone's in 60 degree steps, which turns the beat by -120 degrees a step, the third-order
product by 180 degrees and leaves a floor that does not depend on the tones where it is, so a DFT
over the six runs separates them. The bin turned with the beat: -78.7 and -59.0 dBm at -25 and -15
dBm per tone (1.97 dB/dB), against -99.5 and -100.4 dBm for the third-order part and -90.5 and -86.4
dBm for the floor. The 1.88 dB/dB of the slope row was the beat plus a little of that floor.

The floor is the simulator's, and TX sets most of it. It stays with the tones off and drops by about
50 dB with TX off as well, and a tighter tolerance or a shorter step moves it, which no product of
the circuit would do. The band-switch bias nodes still carry a start-up tail (``rng`` sits 3 mV
under VDD at 60 ns, with a -49 dBm component at 10 MHz), but with tones and TX off RX reads -138 dBm
at 10 MHz, so the tail does not reach the bin. More settling changed nothing at -15 dBm per tone
(-58.4 dBm after 160 ns).

The fix is in the bench. The tones now sit at f0 + 10 and f0 + 20 MHz and reach RX at 30 and 40 MHz,
so the lower product falls on f0 and on the 20 MHz IF, while the beat stays at 10 MHz and the other
second-order products at 60 to 80 MHz. TX moved to 90 MHz above f0 + fM (below it at the upper
edge), where no TX product up to third order lands on 20 MHz. ``measure/iip3.py`` refuses a plan in
which a second-order product of the tones shares the product bin, and prints the beat as ``im2_dbc``
(-35.6 dBc at tt and -30.8 dBc at ss_hot, upper edge, extracted). Grid, window and settling are
unchanged, so an iip3 run costs what it did: 31 to 42 s of CPU on the schematic and 110 to 117 s
with both drawn blocks extracted (user time of ``signoff sim`` on a shared 8-core machine), still
over the 90 s aim.

.. list-table::
   :header-rows: 1

   * - Run (tt, high-band centre, schematic)
     - Bin at RX
   * - f0 and f0 + 10 MHz, -25 / -15 dBm, TX at 0 dBm
     - -79.8 / -58.6 dBm (10 MHz)
   * - the same, TX off
     - -79.1 / -59.5 dBm
   * - the same, 160 ns of settling
     - -85.5 / -58.4 dBm
   * - -15 dBm, lower / upper tone only
     - -86.9 / -81.1 dBm
   * - tones off; tones and TX off
     - -86.9; -138.4 dBm
   * - tones off, reltol 1e-4; largest step 2.5 ps
     - -97.1; -108.3 dBm
   * - f0 + 10 and f0 + 20 MHz, -25 / -15 dBm, TX at 0 dBm
     - -79.8 / -79.7 dBm (20 MHz)
   * - the same, tones off; with trtol=1
     - -79.4; -99.2 dBm
   * - the same, TX off
     - -94.0 / -94.3 dBm
   * - the same, largest step 2.5 ps
     - -100.9 / -93.2 dBm

On the new plan the 20 MHz bin reads the floor at both levels, so the third-order product of the
macro lies below it, at least 57 dB under the lower tone at -15 dBm per tone. ``iip3_dbm`` is still
a lower bound, now +17.0 dBm at tt, high-band centre, and +16.2 dBm at ss_hot, upper high-band edge
(``signoff sim signoff/cadmus_split.toml iip3``, extracted), and the iip3_high row holds at both
points. The slope row reads 0.01 dB/dB on the schematic and 0.28 dB/dB extracted (``signoff sim
signoff/cadmus_split.toml iip3_slope --corner tt``), because both levels read the floor. A 2.5 ps
largest step took about three times the CPU and still left 0.77 dB/dB. With an intercept of +17 dBm
the product at -25 dBm per tone would sit near -117 dBm at RX, so reading the slope needs a floor
about 10 dB under that, some 25 dB below what that run reached. We found no tolerance within the
run-time aim that gives it, and iip3_slope stays pending.

**The inductor symbol netlisted an empty subcircuit.** ``ind_q10.sym`` is a subcircuit symbol with
no schematic, so xschem wrote an empty ``.subckt ind_q10`` into every cell that used it. The symbol
is now a SPICE primitive, and the model comes from ``spice/ind_q10.spice`` alone.

**The inductor model failed when two cells used it.** signoff loads the model once for each cell
that lists it, and the second copy of a subcircuit with its own ``.param`` line broke parameter
passing in ngspice. The model now computes its resistors inline, and ngspice ignores the repeated
copy.

**A stale measurement path.** The first divider bench ran ``.meas`` until one failed. A deck that
leaves a failed measurement is void, so the bench now counts crossings with vector operations before
it measures.

**A control variable named like an option.** A variable called ``rshunt`` in the diplexer bench set
ngspice's option of that name, which puts a resistor on every node. It was renamed.

**The noise run saved nothing.** A ``.save`` line that kept only the transient nodes also dropped
the noise vectors. The nf bench now sets what it saves from its control block.

Crossed corners
---------------

The four sign-off corners move process, supply, temperature and the passives together in one
direction each. ``benches/crossed.toml`` adds seven crossings that the specification's ranges
allow, and ``make -j4 crossed`` runs the block testbenches (vth, div2, clkdrv, swbank, qnet,
diplex) and the start-up bench at each of them, outside CI. The configuration includes the sign-off
configuration, so every row is judged there as in the sign-off, with cs_swbank and cs_clkdrv
extracted. Rows that the specification sets at tt alone (the power, rise and fall rows) are printed
at the crossings too, and are read as information.

==============  =======  =====  ============  =====================
Corner          Process  VDD    Temperature   Resistors, capacitors
==============  =======  =====  ============  =====================
ff_cold         ff       1.98   -40 C         low
ff_hot_lowv     ff       1.62   85 C          low
ss_cold_highv   ss       1.98   -40 C         high
ss_hot_fastrc   ss       1.62   85 C          low
ff_hot_slowrc   ff       1.98   85 C          high
sf_cold         sf       1.62   -40 C         typical
fs_hot          fs       1.62   85 C          typical
==============  =======  =====  ============  =====================

The worst figure of each row over the seven crossings, from ``make -j4 crossed`` at commit 46857d4
(14 minutes on 8 cores), beside the sign-off corners of the clean-clone run at the same commit:

=====================  ==================  =================  ===========  ==========================
Row                    Worst, crossings    Where              Limit        Worst, sign-off corners
=====================  ==================  =================  ===========  ==========================
switch_vth             0.533 V             ff_hot_lowv        >= 0.53 V    0.533 V (ff_hot)
swbank_ron             6.70 ohm            ss_hot_fastrc      <= 7.5 ohm   6.70 ohm (ss_hot)
div2_gap_min           51.6 ps             fs_hot             >= 50 ps     56.3 ps (ff_hot)
div2_gap_max           69.3 ps             ff_hot_slowrc      <= 90 ps     67.7 ps (ss_cold)
div2_width_top         0.29 ps             sf_cold            <= 2 ps      0.18 ps (ss_cold)
div2_phase             0.022 %             sf_cold            <= 1 %       0.016 % (ss_cold)
clkdrv_dead_min        4.36 ps             ss_hot_fastrc      >= 10 ps     4.36 ps (ss_hot), pending
clkdrv_dead_max        27.8 ps             ff_cold            <= 40 ps     16.8 ps (tt)
clkdrv_settle          0.54 %              ss_hot_fastrc      <= 1 %       0.54 % (ss_hot)
diplex_tx_loss         0.65 dB             every crossing     <= 0.5 dB    0.65 dB, pending
diplex_rx_rejection    37.2 dB             ff_cold            >= 30 dB     37.2 dB (ff_hot)
qnet_loss              2.19 dB             ff_hot_slowrc      <= 1.5 dB    2.30 dB (ss_hot), pending
qnet_loss_spread       6.03 dB             ss_cold_highv      <= 0.3 dB    6.02 dB (ss_cold), pending
qnet_phase             36.6 deg            ff_cold            <= 10 deg    36.0 deg (ff_hot), pending
qnet_ports             38.2 %              ff_cold            <= 10 %      37.4 % (ff_hot), pending
qnet_mode_rl           22.3 dB             ff_cold            >= 23 dB     22.4 dB (ff_hot), pending
startup                8.72 cycles         sf_cold            <= 20        9.5 cycles (ss_cold)
=====================  ==================  =================  ===========  ==========================

Only the divider failed at a crossing that the sign-off corners do not already show. With the
start-up offset in its master latch's load resistors, ``div2_width_top`` read 19.1 ps at sf_cold, and it now reads 0.29 ps there (see "It still
set the width spread at the crossed corners" under Clock path). The cs_qnet rows miss at every
crossing as they do at the sign-off corners, by the same amounts to within 1 %, because the network
depends mostly on the capacitor corner. The divider's gap comes closest to its
floor at fs_hot (51.6 ps), and the drivers' dead time is smallest there after ss_hot (11.4 ps, with the
testbench's 65 ps gap), so fs_hot is the corner to watch when the gap or the drivers change. The
drivers' dead time at ss_hot_fastrc equals that at ss_hot, because their load is the extracted bank,
whose capacitance does not follow the capacitor corner. The tt-only rows print at the crossings as
information. The divider takes up to 9.07 mW (ff_cold) against its 8 mW
row at tt, the drivers up to 11.7 mW (ff_hot_slowrc), and the G rise reads up to 75 ps (sf_cold).

Network B (fourth build)
------------------------

The fourth build replaces the star-to-ANT pi section, whose series inductor dissipated 10 % (low
band) and 16 % (high band) of the ANT power at ss_hot, with a high-pass L section. One series MIM
(16.9 pF) serves both bands, and a shunt inductor at ANT (16.6 nH) carries a bank that is closed in
the high band. With the series arm fixed, the low-band angle follows from it: 12 degrees in the high
band give 40.6 degrees in the low band. The four branches are those of the third build (two
high-pass 67.5 degree sections, one high-pass 45, one low-pass 45 and two low-pass 67.5 degree
sections) and meet at the star, which keeps a shunt inductor and a bank of its own. The switch nodes
share one IF-return inductor value (32.7 nH), and the middle node of branch 0 takes half of it.

Every value is a ``.param`` expression on ``cells/cs_qnet.sch``. A bank is an always-on MIM plus an
addition behind a band switch, and the switch's own capacitance is counted through four factors per
unit of addition (open, closed, and for a series bank the series and shunt parts), from the switch
constants that ``benches/qnet_bank.sp`` measures at the bias lines' levels (1717 ohm um at ss_hot,
1.19 and 0.53 fF/um closed and open at tt). So an open series bank loads its two nodes to ground
rather than coupling them, as the third build had assumed. Each shunt inductor is 1.03 times the
larger of what its node's arms need and what its open banks allow in the high band. The free
choices are printed by ``cells/cs_qnet_design.py``:

================  ==========  ===================================================================
Choice            Value       Reason
================  ==========  ===================================================================
r_com             40 ohm      COM level, kept from the third build
fl                425 MHz     the cap corners move LC by -6.1 and +6.9 %, and the low band's lower
                              edge at the low cap corner is where its isolation failed
th_h              12 deg      best low-band match at the ss upper edge while the ff lower edge
                              keeps 16 dB of antenna return loss
m_if              1.03        margin of each shunt inductor over its node's need
q_sw              30          band-switch width, from the duplex runs below
bias_on, off      0.2, 0.5    bias-line levels (VDD) of a closed and an open bank
================  ==========  ===================================================================

Against the study netlist from which network B came, run side by side through the audit's deck on
the same tree, the sheet reads within 0.01 dB of its CL and IL and 0.1 dB of its isolation at tt,
low-band centre.

**The off band switches saw 2.3 V.** Both terminals of every open band switch were held at VDD while
its MIMs carried the node's swing, so gate to drain reached VDD plus the swing. The banks now hang
through 98.7 kOhm (500 times the branch level) from two bias lines, one for the ten low-band banks
and one for the ANT bank. Each line is three poly resistors, from its RANGE decode output, from VDD
and to VSS, whose ratios put it at 0.5 VDD while its banks are open and 0.2 VDD while they are
closed, for 5 uA from VDD in all. An open switch then sees at most 0.5 VDD plus the swing from gate
to channel, and its channel's trough stays 0.2 V or more above its gate at 1.62 V. The closed
switches' channels pulled the RANGE lines by about 60 mV, so rangeb carries 18.2 pF of MIM and rng
4.0 pF, which leave about 10 mV. The largest band-switch voltage in the duplex runs is now 1.99 V
(gate to body, ff_hot), VDD plus that ripple, against 2.3 V before. Each line is 148 kOhm seen from its
banks, whose MIMs it charges after a band change, so by hand estimate it settles with a time
constant of some tens of microseconds; no bench measures it yet. The RF benches start from
``benches/qnet_bias.ic``.

**Wider band switches cost more than they save.** The closed switch adds loss in the low band and
the open one capacitance in the high band, which the shunt inductors must tune out, so they shrink
and lose more. Duplex runs at tt, band centres, with cs_swbank and cs_clkdrv extracted and the
sheet of commit 328c29e with q_sw changed (at 20, 45 and 60 the rng MIM was three times the bank
capacitance rather than ten, which moved CL by under 0.01 dB at 30); CL / IL / iso in dB:

=====  ======================  ======================
q_sw   Low band                High band
=====  ======================  ======================
20     6.95 / 6.35 / 28.6      7.19 / 6.39 / 31.1
30     6.86 / 6.07 / 31.5      7.21 / 6.35 / 32.2
45     6.99 / 6.11 / 36.4      7.43 / 6.55 / 33.0
60     7.37 / 6.53 / 44.2      7.89 / 7.15 / 32.8
=====  ======================  ======================

Isolation rises steeply with the width, so a later build that finds loss elsewhere can buy
isolation here. The sheet keeps 30.

**The extracted switch had no contact or bus resistance.** The capacitance-only extraction keeps
no resistance, and its devices carry the model's default nrd and nrs (0.14 square per finger)
rather than the symbol's 0.29. ``layout/cs_swbank_rw.py`` estimates what the drawn bank holds from
``layout/cs_swbank.tcl``'s own dimensions and the sheet and cut resistances of the kit's Magic tech
file (typical variant), takes off the part that the extracted devices already carry, and prints
each term. The top cell carries the result as rw_com (0.62 ohm, the COM share of one path, in series
with the whole bank because one switch conducts at a time) and rw_b0 to rw_b3 (1.51 to 1.72 ohm).
The licon contacts are the largest term (0.41 ohm on the COM side, 0.83 ohm on the B side, whose
strips each serve two fingers), followed by the metal3 buses. The B ports sit at the left end of
their buses, so the paths differ by 0.2 ohm; at the middle of each bus they would take 0.4 ohm less
and differ by 0.1 ohm. With the estimate in place the swbank bench reads 7.11 ohm at tt and 9.04 ohm
at ss_hot against 4.77 and 6.70 ohm, and a duplex run at tt, low-band centre loses 0.16 dB of CL and
0.21 dB of IL. The resistors are plain, so they do not follow temperature, and the wires between
the blocks carry none.

**TX arm.** With network B and the rw_* estimate in place, duplex runs at the points where each row
is tightest chose the TX arm. They ran on the files of commit 21e8e2c (6 nH) and on copies of them
with the arm's inductor changed, with cs_swbank and cs_clkdrv extracted (CL / IL / iso in dB):

=====  ================  ================  ================  ================
Arm    tt, low centre    ff_hot, low       ss_hot, low       ss_hot, high
                         lower edge        upper edge        upper edge
=====  ================  ================  ================  ================
3 nH   6.90 / 6.02 / 31  7.46 / 6.55 / 28  7.73 / 6.99 / 32  7.80 / 6.73 / 36
4 nH   6.88 / 6.00 / 31  7.44 / 6.47 / 28  7.73 / 7.02 / 32  7.85 / 6.81 / 36
5 nH   6.88 / 6.01 / 31  7.42 / 6.43 / 28  7.74 / 7.09 / 32  7.91 / 7.06 / 36
6 nH   6.86 / 6.07 / 32  7.43 / 6.41 / 28  7.76 / 7.21 / 32  7.96 / 7.46 / 36
=====  ================  ================  ================  ================

3 nH keeps main_tt at +0.10 dB (against +0.14 dB with 6 nH), takes 0.22 dB off il_low's worst point
and 0.73 dB off il_high's, and gives cl_high 0.16 dB of margin. It is kept.

**The switch limits were read on the gate's coupling peaks.** The duplex measure took a gate as on
wherever it was within 0.02 VDD of its own maximum, and the channel's coupling lifts that maximum up
to 0.18 V above VDD, so only 57 to 121 of about 4000 on-samples were read and the figure came out
kind. Each gate's samples are now classed by its VDD/2 crossings, and a sample counts only if it
lies at least one edge time (the median 10 to 90 % time of that gate's own edges) from the nearest
crossing. A fixed 50 ps guard would have let in samples at 93 % of VDD, because the extracted
drivers' edges take about 68 ps at ss_cold. The on switch's overdrive takes the threshold at its
channel's level: the duplex deck holds six reference fingers at 100 nA W/L, bodies at VSS and
sources at -0.6 to +0.9 V, and the measure interpolates between them at each sample's channel level
(the higher of COM and B). With the channel at +0.5 V the threshold is 0.08 V higher than at 0 V.
On the same waveforms, ss_cold, upper high band lower edge, the old reading gave 0.60 V of overdrive
and the plateau reading gives 0.31 V, against the 0.4 V row.

**No RF-path transistor stays within 1.98 V.** Every duplex run now prints the largest voltage
between any two terminals of a path or band switch (vterm_max_v) and the lowest voltage of any
RF-path node (vnode_min_v), and writes ``stress.txt`` in its run folder with the device, the
terminal pair and the node that set them. The band switches are read from the cs_qnet netlist by
``measure/rfpath.py``, and ``benches/qnet_probe.py`` writes the deck's ``.save`` lines from the same
parse (``make qnet-probe``), so a netlist that has moved on fails the run on a missing column. In
the whole run at 3 nH every point misses both rows, by the path switches and by COM:

==========================  ============  ================================  ==================
Point                       vterm_max_v   set by                            vnode_min_v (COM)
==========================  ============  ================================  ==================
tt, low-band centre         2.21 V        path switch gate to COM           -0.52 V
ff_hot, high band lower     2.46 V        path switch gate to COM           -0.61 V
ss_cold, high band lower    2.09 V        path switch gate to COM           -0.58 V
ss_hot, low band upper      2.01 V        path switch gate to COM           -0.49 V
==========================  ============  ================================  ==================

The on switch's gate sits at VDD plus its coupling overshoot (2.08 V at ff_hot with a 1.98 V
supply, 1.80 V at ss_cold with 1.62 V) while its channel follows COM to the trough of its TX tone
(-0.5 to -0.6 V), so the pair reads VDD + 0.1 to 0.2 V + 0.5 to 0.6 V. The cheaper responses and
what they did:

- Band-switch bias lines (above): the band switches went from 2.3 V to 1.99 V, gate to body at
  ff_hot, which is VDD plus 10 mV of ripple on the RANGE lines. No cost in loss.
- The COM level at the TX frequency through the TX arm: 3 nH against 6 nH raised COM's trough by
  9 to 21 mV at three points of the TX arm table and lowered it by 9 mV at ss_hot, upper high-band
  edge, and moved vterm_max_v by -0.01 to +0.03 V (up at that same point).
- The gates' overshoot: a trial on a copy of commit 7e3167d with 100 fF more on each gate in the
  top cell (duplex at ff_hot, high band lower edge, and at tt, upper high-band edge and low-band
  centre) moved the gate's peak
  by 4 mV (2.08 V at ff_hot) and vterm_max_v by 0.01 V, because the switch's own gate-to-channel
  capacitance is several times larger. It cost 1.3 mW of clock power (17.1 mW at tt, upper
  high-band edge, over the 16 mW row), so it is not kept. Removing the overshoot altogether would
  still leave an on gate at VDD while COM swings 0.5 to 0.6 V below VSS.

With the gates swinging rail to rail from a 1.98 V supply, the channel would have to stay at or
above 0 V through the TX trough, which takes a channel DC level of about 0.6 V. At ss_cold the on
switch's overdrive at the TX crest would then be about 1.62 - 1.2 - 0.6 V, below zero, so that
path is closed to this architecture at TX = 0 dBm. COM's trough alone forward-biases the switches'
drain junctions by 0.5 to 0.6 V, which needs COM under about 45 ohm at the TX frequency to stay within
0.3 V. switch_stress, rf_node_min, switch_off (0.48 to 0.64 V against 0.43 V) and switch_on (0.35 V
at ss_cold, high band lower edge) stay in ``signoff/pending`` with these figures, and the datasheet
states the stress as a reliability limit at TX = 0 dBm.

Attempts on the binding rows
----------------------------

Four builds of the RF path have been run over every corner, both bands and all three points. The
first is the fitted network on the first bench (TX 5 MHz from f0 + fM, a 200 ns window, every block
as schematic). The second is the first equation-derived network (50 ohm COM level, 45 degree antenna
section) on the current bench, every block as schematic. The third has a 40 ohm COM level and a
60 degree antenna section, 6 nH in the TX arm, resized drivers and divider output stage, with
cs_swbank and cs_clkdrv extracted. The fourth is network B (section "Network B") with 3 nH in the
TX arm, the band switches on bias lines and the rw_* estimate in the top cell, with the same two
blocks extracted (the clean-clone run at 7e3167d). Each figure is the worst over the corners and points.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - First build
     - Equation network
     - Third build
     - Network B
   * - cl_low (7 dB)
     - 8.28 dB
     - 7.63 dB
     - 7.64 dB
     - 7.73 dB
   * - cl_high (8 dB)
     - 9.50 dB
     - 9.31 dB
     - 8.36 dB
     - 7.80 dB, met
   * - il_low (7 dB)
     - 7.50 dB
     - 7.34 dB
     - 7.37 dB
     - 6.99 dB, met
   * - il_high (8 dB)
     - 9.92 dB
     - 8.93 dB
     - 7.92 dB, met
     - 6.73 dB, met
   * - iso (25 dB)
     - 21.9 dB
     - 22.4 dB
     - 20.6 dB
     - 28.5 dB, met
   * - iip3_high (+3 dBm)
     - +2.9 dBm
     - +3.0 dBm (tt and ss_cold, upper edge only)
     - +1.0 dBm
     - +14.3 dBm, met (a lower bound)
   * - main_tt (0 dB)
     - +0.59 dB, met
     - -0.35 dB
     - +0.06 dB, met
     - +0.10 dB, met

The fourth build meets cl_high, il_low, il_high and isolation at every corner and point, and
iso_mc over the 12 mismatch samples (27.8 dB at worst), with main_tt at +0.10 dB and the rw_*
estimate in place. The high-pass antenna section took the largest single loss of the third build
out of the path, and moving the low band's design centre to 425 MHz put the ff_hot lower edge, where
isolation had failed, inside the network's match (28.5 dB there against 20.6 dB). cl_low misses by
0.73 dB at ss_hot, upper edge, and by 0.20 and 0.01 dB at the tt band edges, so main stays open with
it (its low-band centres at ss_hot, ss_cold and ff_hot). This is the fourth recorded attempt on
cl_low. The calibrated study model of network B bounds it: with every cs_qnet inductor lossless the
worst low-band CL is 6.1 dB, while twice the switch conductance, which the 16 mW clock row does not
allow, still leaves 7.06 to 7.25 dB. Three things set that floor at Q = 10: the +-135 degree spread
of the four branches (a section dissipates about 2 tan(theta/2) / Q), the IF return that every
switch node needs, and the 2.2:1 transformation from the low-band star to ANT. cl_low (and main
with it) therefore stands in ``signoff/pending`` with its best figure, as a row that this
architecture does not reach with Q = 10 inductors.

In the third build, the conversion and insertion losses at the slow corners came down by 1 to 2 dB, mostly through the
drivers' settled nodes and the re-centred gap, and il_high is met. Two figures got worse. The
low-band isolation at its lower edge (20.6 dB at ff_hot) follows the low band's phase error, which
the fixed inductors set (the star-to-ANT paragraph above), and the IIP3 lower bound fell with the
larger TX swing at the switch nodes. cl_low, cl_high, il_low and iso stay in ``signoff/pending``
with these figures.

Targeted changes since the third build were each run against the whole sign-off or against duplex
runs at the failing points, and were kept only where main_tt kept its margin:

- The IIP3 bin held the beat of the two tones, not a third-order product. On the new two-tone plan
  iip3_high is met at every corner with a lower bound of +15.1 dBm (tt, high band lower edge), and
  iip3_slope reads the simulation floor (0.02 dB/dB).
- 3 nH in the TX arm met the arm's dissipation row, and together with the re-centred drivers below
  it lowered il_low's worst point from 7.37 to 7.29 dB (whole run at a60892f), but it read 7.01 to
  7.05 dB of CL at tt, low-band centre, so main_tt failed, and the third build kept 6 nH. Network B takes 3 nH (TX arm, under "Network B").
- Drivers re-centred on the drawn switch bank met clkdrv_dead_min (12.8 ps at ss_hot), but added
  0.09 to 0.13 dB of CL at tt and failed main_tt with either TX arm. The drivers keep their first
  sizes (cs_clkdrv under Layout).
- Three attempts on switch_off, one of which also raised the isolation at every point run, cost CL
  or IL at failing points and are not kept (Switch voltages).

The whole run at commit c6c816d (``bash .ci/run`` on a clean clone) reads cl_low 7.65 dB,
cl_high 8.36 dB, il_low 7.37 dB, il_high 7.92 dB (met), iso 20.6 dB and main_tt +0.07 dB (met), the
figures of the third build to within 0.01 dB. With the network's fixed inductors, the shared IF
inductors and Q = 10, no change tried here moves the slow-corner losses and the low-band isolation
without costing main_tt or another failing row, so these rows stay pending with their best figures.

Loss audit
----------

``make audit`` runs the duplex stimulus at the worst point of each band at ss_hot, on the schematic
netlists in plain ngspice, once at ss_hot and once with each factor set back to typical (caps with
their resistors, process, supply, temperature), and once at tt. It takes each tone at ANT, TX, RX and
the switch nodes from single-bin DFTs, and the power in each inductor model from the currents in its
two resistors. Switch power is the time average of drain current times the COM-to-node voltage on the
simulator's own time points. It includes the gate coupling currents at the edges, and values within
about 2 % of the TX power, of either sign, are at the resolution of that product.

The first build (the fitted network, low-band upper edge and high-band centre, TX 10 MHz above
f0 + fM) gave this before the redesign. The conversion loss of the low band depended mostly on the
cap corner (1.3 dB), and in the high band temperature (1.0 dB) and the caps (0.9 dB) led. At f0 the
inductors took 44 % (low) and 52 % (high) of the available ANT power, and in the high band the first
series inductor of the -135 degree branch alone took 20 %. The switch figures of this first table
came from the uniform 25 ps record rather than the simulator's time points.

**Low band, fpos = +1, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======
back to typical  CL dB  IL dB  iso dB
===============  =====  =====  ======
ss_hot           8.28   7.83   21.2
caps             6.99   6.74   23.8
process          8.21   7.72   21.1
supply           8.21   7.68   21.0
temperature      8.10   7.71   21.0
tt               6.69   6.38   23.1
===============  =====  =====  ======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -7.8
ANT          2fM - f0 - o (TX image)   -19.1
ANT          f0 + fM + o (TX through)  -16.1
ANT          f0 + 2fM + o              -22.6
TX           f0 + fM (ANT upper)       -45.2
TX           f0 + 3fM (ANT)            -45.1
TX           5fM - f0 (ANT)            -51.7
RX           IF (ANT)                  -38.3
RX           IF + o (TX leak)          -21.2
RX           fM                        -76.6
B (largest)  f0 + 2fM + o              77 mV
B (largest)  f0 + o                    218 mV
B (largest)  f0                        14 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.13        0.00           3.73
xdx.xl2  0.01        0.00           0.65
xdx.xl3  0.00        0.00           0.02
xq.xl0   4.49        1.01           1.56
xq.xl0m  6.66        1.47           1.88
xq.xl1   0.66        0.43           1.34
xq.xl2   1.96        0.67           0.88
xq.xl2s  9.27        2.12           2.82
xq.xl3   0.66        0.91           1.22
xq.xl3a  6.74        3.58           4.48
xq.xl3b  5.71        0.03           0.47
xq.xla   7.21        1.35           3.76
xq.xltr  0.16        0.04           2.14
xsw.xm0                             0.25
xsw.xm1                             -0.05
xsw.xm2                             0.20
xsw.xm3                             0.59
=======  ==========  =============  ==========

**High band, fpos = +0, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======
back to typical  CL dB  IL dB  iso dB
===============  =====  =====  ======
ss_hot           9.72   8.68   40.7
caps             8.86   7.89   38.7
process          9.17   8.03   39.0
supply           9.29   8.10   39.5
temperature      8.69   8.55   40.5
tt               8.06   6.93   33.9
===============  =====  =====  ======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -8.7
ANT          2fM - f0 - o (TX image)   -15.3
ANT          f0 + fM + o (TX through)  -19.2
ANT          f0 + 2fM + o              -23.3
TX           f0 + fM (ANT upper)       -57.3
TX           f0 + 3fM (ANT)            -42.9
TX           5fM - f0 (ANT)            -55.3
RX           IF (ANT)                  -39.7
RX           IF + o (TX leak)          -40.7
RX           fM                        -86.6
B (largest)  f0 + 2fM + o              79 mV
B (largest)  f0 + o                    232 mV
B (largest)  f0                        13 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.02        0.02           2.54
xdx.xl2  0.00        0.00           0.89
xdx.xl3  0.00        0.00           0.02
xq.xl0   1.11        0.10           0.75
xq.xl0m  2.22        0.21           0.43
xq.xl1   0.66        0.22           0.81
xq.xl2   1.94        0.58           0.93
xq.xl2s  7.90        2.14           3.32
xq.xl3   1.89        0.64           0.89
xq.xl3a  19.87       2.90           4.24
xq.xl3b  9.01        0.10           0.59
xq.xla   6.46        0.98           2.45
xq.xltr  0.79        0.15           2.57
xsw.xm0                             -1.39
xsw.xm1                             -0.63
xsw.xm2                             -0.88
xsw.xm3                             0.47
=======  ==========  =============  ==========

After the redesign (equation-derived network, 6 nH in the TX arm, resized drivers and divider), at
both upper band edges, the same command gave the tables below. The corner now costs 0.57 dB (low) and
0.25 dB (high) of conversion loss against tt, with no single factor above 0.3 dB. The inductors take
39 % (low) and 42 % (high) of the available ANT power at f0, led by the antenna section's series
inductor (10 and 16 %). The TX arm inductor takes 9 % (low) and 17 % (high) of the TX power, most of
it at the TX frequency, and still lowers IL because of the match it makes.

**Low band, fpos = +1, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======
back to typical  CL dB  IL dB  iso dB
===============  =====  =====  ======
ss_hot           7.63   7.36   27.8
caps             7.36   6.94   27.3
process          7.51   7.25   27.7
supply           7.53   7.18   27.5
temperature      7.47   7.19   27.6
tt               7.06   6.50   26.6
===============  =====  =====  ======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -7.4
ANT          2fM - f0 - o (TX image)   -16.9
ANT          f0 + fM + o (TX through)  -16.2
ANT          f0 + 2fM + o              -36.5
TX           f0 + fM (ANT upper)       -45.2
TX           f0 + 3fM (ANT)            -45.7
TX           5fM - f0 (ANT)            -52.8
RX           IF (ANT)                  -37.6
RX           IF + o (TX leak)          -27.8
RX           fM                        -89.2
B (largest)  f0 + 2fM + o              53 mV
B (largest)  f0 + o                    151 mV
B (largest)  f0                        12 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.08        0.02           1.99
xdx.xl2  0.01        0.00           0.62
xdx.xl3  0.00        0.00           0.01
xdx.xl4  0.07        0.02           8.62
xq.xl0   5.11        0.84           1.58
xq.xl0m  6.34        0.51           1.00
xq.xl1   1.14        0.42           1.03
xq.xl2   4.66        0.62           0.98
xq.xl2s  5.10        1.36           2.52
xq.xl3   0.77        0.41           0.74
xq.xl3a  1.77        1.64           1.96
xq.xl3b  1.11        0.49           1.06
xq.xla   10.05       2.46           4.74
xq.xlst  2.60        0.70           1.24
xsw.xm0                             1.48
xsw.xm1                             0.96
xsw.xm2                             1.48
xsw.xm3                             1.02
=======  ==========  =============  ==========

**High band, fpos = +1, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======
back to typical  CL dB  IL dB  iso dB
===============  =====  =====  ======
ss_hot           8.12   7.52   38.2
caps             8.03   7.34   35.2
process          8.14   7.47   37.7
supply           8.08   7.45   37.2
temperature      8.12   7.39   38.2
tt               7.87   7.07   34.0
===============  =====  =====  ======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -7.5
ANT          2fM - f0 - o (TX image)   -15.7
ANT          f0 + fM + o (TX through)  -25.4
ANT          f0 + 2fM + o              -42.7
TX           f0 + fM (ANT upper)       -47.7
TX           f0 + 3fM (ANT)            -49.9
TX           5fM - f0 (ANT)            -57.7
RX           IF (ANT)                  -38.1
RX           IF + o (TX leak)          -38.2
RX           fM                        -101.3
B (largest)  f0 + 2fM + o              69 mV
B (largest)  f0 + o                    180 mV
B (largest)  f0                        14 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.01        0.00           1.18
xdx.xl2  0.00        0.00           0.92
xdx.xl3  0.00        0.00           0.02
xdx.xl4  0.03        0.01           16.96
xq.xl0   4.07        0.27           1.44
xq.xl0m  6.00        0.45           1.47
xq.xl1   1.06        0.64           1.28
xq.xl2   4.21        0.43           0.99
xq.xl2s  4.89        1.00           1.87
xq.xl3   0.63        0.47           0.89
xq.xl3a  1.78        1.27           1.86
xq.xl3b  0.90        0.65           1.18
xq.xla   16.15       2.45           3.14
xq.xlst  2.44        0.95           1.20
xsw.xm0                             0.20
xsw.xm1                             -1.86
xsw.xm2                             0.32
xsw.xm3                             -1.23
=======  ==========  =============  ==========

**Network B.** ``make audit`` at the fourth build's worst CL points (both upper band edges at
ss_hot, the defaults of ``measure/audit.py --points``), with network B, the 3 nH TX arm and the rw_*
estimate, is below. The audit runs cs_swbank as schematic, whose devices carry the symbol's nrd and
nrs, on top of the rw_* resistors, so each path counts about 0.87 ohm of diffusion and contact
resistance twice, and its CL and IL read up to 0.05 dB higher than the sign-off's extracted runs
(7.72 against 7.73 dB, low band, where the schematic's other differences make up the rest). The
capacitor corner costs most in the low band (0.41 dB of CL), because the high cap corner moves the
low band's LC down by 6 % and the upper edge sits 20 % above the design centre. The cs_qnet
inductors take 38 % of the ANT power at f0 in the low band and 36 % in the high band, against 39
and 42 % in the third build, and the antenna section's share fell from 10 and 16 % to 7 and 3 %.
TX leaves ANT at its own frequency 12 to 14 dB below the wanted output and its image 8.5 to 9.2 dB
below it, which costs about 0.7 dB of IL together.

**Low band, fpos = +1, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======  =======  =======
back to typical  CL dB  IL dB  iso dB  txf dBc  img dBc
===============  =====  =====  ======  =======  =======
ss_hot           7.72   6.97   31.4    -12.2    -9.2
caps             7.31   6.57   32.1    -12.0    -10.1
process          7.60   6.83   30.8    -12.0    -9.1
supply           7.59   6.75   30.8    -12.2    -9.4
temperature      7.55   6.80   30.9    -12.2    -9.2
tt               6.92   6.09   30.7    -11.7    -10.3
===============  =====  =====  ======  =======  =======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -7.0
ANT          2fM - f0 - o (TX image)   -16.2
ANT          f0 + fM + o (TX through)  -19.2
ANT          f0 + 2fM + o              -27.9
TX           f0 + fM (ANT upper)       -45.4
TX           f0 + 3fM (ANT)            -44.2
TX           5fM - f0 (ANT)            -50.9
RX           IF (ANT)                  -37.7
RX           IF + o (TX leak)          -31.4
RX           fM                        -89.8
B (largest)  f0 + 2fM + o              44 mV
B (largest)  f0 + o                    134 mV
B (largest)  f0                        11 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.05        0.01           2.07
xdx.xl2  0.00        0.00           0.57
xdx.xl3  0.00        0.00           0.01
xdx.xl4  0.02        0.01           5.74
xq.xl0   5.43        0.54           1.36
xq.xl0m  6.82        0.57           0.96
xq.xl1   1.34        0.84           1.35
xq.xl2   5.91        0.43           0.78
xq.xl2s  6.38        0.82           1.19
xq.xl3   0.85        0.71           1.01
xq.xl3a  1.84        2.00           2.31
xq.xl3b  0.92        0.46           0.69
xq.xlan  6.99        1.84           2.19
xq.xlst  1.82        0.80           0.95
xsw.xm0                             1.10
xsw.xm1                             0.10
xsw.xm2                             1.23
xsw.xm3                             0.47
=======  ==========  =============  ==========

**High band, fpos = +1, ss_hot**

CL and IL with one factor set back to typical

===============  =====  =====  ======  =======  =======
back to typical  CL dB  IL dB  iso dB  txf dBc  img dBc
===============  =====  =====  ======  =======  =======
ss_hot           7.59   6.40   36.2    -13.9    -8.5
caps             7.40   6.22   34.3    -14.2    -9.2
process          7.51   6.31   35.6    -13.3    -8.3
supply           7.50   6.25   35.6    -13.6    -8.7
temperature      7.49   6.27   36.2    -13.9    -8.4
tt               7.14   5.84   33.6    -13.3    -9.5
===============  =====  =====  ======  =======  =======

Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)

===========  ========================  ======
port         tone                      level
===========  ========================  ======
ANT          f0 + o (TX out)           -6.4
ANT          2fM - f0 - o (TX image)   -14.9
ANT          f0 + fM + o (TX through)  -20.3
ANT          f0 + 2fM + o              -27.7
TX           f0 + fM (ANT upper)       -47.2
TX           f0 + 3fM (ANT)            -44.8
TX           5fM - f0 (ANT)            -53.2
RX           IF (ANT)                  -37.6
RX           IF + o (TX leak)          -36.2
RX           fM                        -101.3
B (largest)  f0 + 2fM + o              60 mV
B (largest)  f0 + o                    182 mV
B (largest)  f0                        16 mV
===========  ========================  ======

Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all in % of the available TX power

=======  ==========  =============  ==========
element  f0 (ANT) %  f0 + o (TX) %  all (TX) %
=======  ==========  =============  ==========
xdx.xl1  0.01        0.00           1.18
xdx.xl2  0.00        0.00           0.97
xdx.xl3  0.00        0.00           0.02
xdx.xl4  0.02        0.00           10.40
xq.xl0   4.66        0.67           1.77
xq.xl0m  7.67        0.71           1.68
xq.xl1   1.50        0.84           1.45
xq.xl2   6.12        0.60           1.26
xq.xl2s  6.56        1.05           1.94
xq.xl3   0.98        0.67           1.13
xq.xl3a  2.02        1.46           2.03
xq.xl3b  1.21        0.73           1.19
xq.xlan  3.37        1.14           1.38
xq.xlst  2.21        0.84           1.02
xsw.xm0                             1.00
xsw.xm1                             -1.80
xsw.xm2                             1.40
xsw.xm3                             -1.15
=======  ==========  =============  ==========

Run time
--------

The duplex run moved to a 10 MHz grid with a 100 ns window after 60 ns of settling, and the iip3
run to the same grid. On the schematic at tt, high-band centre, with two or three runs side by side,
a duplex run took 51 s and an iip3 run 47 s, where the iip3 run with 200 ns of settling had taken 134
to 143 s. With both drawn blocks extracted, the duplex runs of the whole sign-off took 165 to 271 s
and the iip3 runs 254 to 378 s of wall time, with eight runs side by side on 8 cores. That is over
the 90 s aim, and the extracted switch bank, whose 128 fingers are separate devices, is the main
cost. The whole ``signoff run signoff/cadmus_split.toml`` took 47 minutes on 8 cores (347 minutes
of CPU), against the 30 minute aim, and ``bash .ci/run`` on a clean clone with an empty HOME took
46.5 minutes (354 minutes of CPU) and ended SIGNOFF OPEN. At commit c6c816d, ``bash .ci/run`` on a
clean clone took 25 minutes (189 minutes of CPU), with duplex runs of 102 to 165 s and iip3 runs of
97 to 127 s of wall time, eight side by side. The earlier runs shared the machine with other
simulations. A single run still takes over 90 s, so the item stays in ``signoff/pending``.

The model added two benches. At commit eb4f4c4, ``bash .ci/run`` on a clean clone took 37.8 minutes
(218 minutes of CPU) with nothing else on the machine: 27.2 minutes of spec runs and 9.7 minutes of
planted faults. The model_band bench took about 9 minutes on one core (three clock runs, then 17
model points of about 22 s in Icarus), it was among the last runs to start, while most workers
were idle, and the bank_open fault ran it again. With the bench's block runs side by side and its
model points split over four processes, the clean-clone ``bash .ci/run`` at b0401d3 took 25.2
minutes (190 minutes of CPU): 21.5 minutes of spec runs and 2.9 minutes of planted faults, with
every figure equal to the run at eb4f4c4.

Network B doubled the time again. The clean-clone ``bash .ci/run`` at 7e3167d took 49 minutes (363
minutes of CPU): 41.6 minutes of spec runs and 6 minutes of planted faults. Its 36 duplex runs took
16.5 minutes, 2 to 5 minutes each with eight side by side, while one such run takes about 113 s
with one other beside it, as does the same run with the third build's network. The nf runs took 4
to 7 minutes (longest at ff_hot) and the iip3 runs 3 to 5 minutes. The duplex deck now saves the
band switches' terminals and writes every saved vector. Which of these costs the most under load
has not been measured. A second clean-clone ``bash .ci/run`` at 788425f, with the
machine otherwise idle, took 37.6 minutes and gave every figure the same.

With the clkstop testbench, the model's switch runs with TX on COM and the model_iso rows, the
clean-clone ``bash .ci/run`` at 853f351 took 41.1 minutes (293 minutes of CPU), with the machine
otherwise idle: 31.4 minutes of spec runs and 8.4 minutes of planted faults, where the bank_open
fault now reruns model_band at tt, whose two-copy switch runs take about 4 minutes each. A second
clean-clone run at deb9b56, with only documents and measurement code changed and every figure the
same, took 47.7 minutes (35.6 minutes of spec runs and 10.4 minutes of faults).

The div2_order_mc row added 192 div2 runs of 3 to 6 s each, eight side by side. The clean-clone
``bash .ci/run`` at bf52ca8 took 19.4 minutes (139 minutes of CPU): 15.7 minutes of spec runs and
3.1 minutes of planted faults. In it the model's band run took about 3.7 minutes and each of its
band-centre runs about 2 minutes (file times of the run folders), so run_time stays pending.

Real-number model
-----------------

``model/cadmus_split.sv`` solves the conversion matrix of the four switched paths in Icarus. Each
switch is a conductance g_i(t) between COM and B_i with Fourier coefficients G_i,n over the fM
period, and cs_qnet, cs_diplex and the off switch bank are admittance tables, so a tone at f0 only
makes tones at f0 + k fM. With Z_k the impedance matrix of the eight nodes at f0 + k fM (50 ohm at
ANT, TX and RX) and W_k the part of it seen across the four switches, the switch currents satisfy
(I + T W) J = T Dsrc, where T holds the Toeplitz matrices of G_i and Dsrc is the open-circuit
voltage that a source puts across each switch. The port voltages follow from V_k = Z_k (Isrc + E J).

The parameters come from two block runs at the model's own corner. ``benches/model_switch.sp``
runs cs_div2, cs_clkdrv and cs_swbank together from the bench clock, as two copies side by side.
COM carries the TX tone where the duplex bench puts it (f0 + fM + 10 MHz), at the level that the tt
duplex runs show at COM at band centre: 0.29 V in the low band and 0.40 V in the high band, within
0.01 V at the other corners. Every switch node rides on COM, 5 mV above it in one copy and 5 mV
below it in the other. The difference of the two copies drops the charge that the gate edges push
into the channel and the TX current into the junctions, but it keeps the part of the channel charge
that changes with the channel voltage, which shows as dips of about -1 mS at the edges against a
146 mS peak (tt, low-band centre, model bench at fd0213d), where the last whole sign-off run's
clock run, with COM at 0 V, read -2.7 mS against 148 mS. TX passes
through every phase of the clock once in a cycle of f0 - fM + 10 MHz (33 ns), so the window is that
cycle rounded to whole fM periods, and the conductance is the average over the TX phases. A 100 ns
window after 30 ns of settling gave the same isolation within 0.001 dB at tt, low-band centre, at
2.4 times the run time. The model takes the result as conductance, and it has no
capacitance of the channel while a switch is on. We take the
whole clock path rather than the clkdrv bench, whose stand-in divider holds a 65 ps gap where the
divider gives 56 to 68 ps. ``benches/model_net.sp`` runs .ac on cs_qnet (at the run's RANGE),
cs_diplex and the off bank with the top cell's wire loads, one port driven at a time. The
``model`` bench compares the model at band centre with one duplex run of the whole macro, and the
``model_band`` bench sweeps the low band in 5 MHz steps, with the conductance interpolated in fM
between runs at the band edges and centre.

**Seven harmonics were not enough.** The plan kept k = -7 to 7. With the parameters of the tt,
high-band centre run (cells of commit 46857d4), the model read 7.50 dB of conversion loss against
7.86 dB on the transistors, and the figure moved by up to 0.35 dB as harmonics were added: 6.60,
7.11, 7.50, 7.00 and 7.65 dB at k up to 3, 5, 7, 9 and 11, 7.79 dB at 20, and 7.84 dB from 33 to
44. The low band needs more of them, because fM is half as large: 6.71, 6.93, 6.91 and 6.90 dB at
20, 32, 50 and 60 harmonics, against 6.93 dB on the transistors. The switching edges drive COM and
the switch nodes at many GHz, and the power lost there reaches the TX port and the channels. A
Gaussian roll-off of G_n at 6 or 10 GHz made the answer converge early but at 6.61 or 6.69 dB, so
the edges really carry that loss and cannot be smoothed away. In the high band the figure still
stepped between 7.75 dB (k up to 29 and 30) and 7.83 to 7.84 dB (31 to 44), and a first full-band
sweep with a 25 GHz span showed those steps as 0.08 dB jumps where the harmonic count changes. The
model now takes every harmonic within 25 GHz of f0 in the low band (k up to 55 to 66) and within
32 GHz in the high band (k up to 35 to 39). These figures come from a numpy version of the same
equations that was used while the model was written and is not kept.

**A dense solve was too slow in Icarus.** At 25 GHz the low band has 484 unknowns. Gaussian
elimination on 268 complex unknowns took 19 s in Icarus (a scratch test on a made-up matrix, not
kept), so 484 would take about 110 s a point.
The model solves with GMRES instead, which needs 71 to 80 iterations to a residual of 1e-6 of the
source in the low band, about 22 s a point there. Run one after another, the ``model_band`` bench
took about 9 minutes with its three clock runs, and ``make sweep`` an hour for a low-band corner.
The bench now runs its block runs side by side and splits the model points over up to four
processes of one thread each, which takes it to 2.7 minutes at tt with the machine otherwise idle.

**The source term had the wrong sign.** The first version put -(Z[COM] - Z[B_i]) Isrc across the
switches. Every converted output changed sign with it, so the losses were right, but TX's own tone
at ANT, where the converted part adds to the direct one, read -13.39 dBc against -13.17 dBc from
the numpy version. The term is now +(Z[COM] - Z[B_i]) Isrc, and ``measure/tests/test_model.py``
checks the phase of RX against ANT on a single-switch mixer with a known answer.

**Icarus crashed on an array element as a task output.** Reading the parameter file with
``read_real(fd, bank_c[i])`` in an automatic task crashed vvp without a message once the arrays
were large. The readers are now functions that return the value.

The model was first small-signal about a channel at 0 V, with TX exactly at f0 + fM, while the
duplex runs put TX at 0 dBm on COM, one 10 MHz bin above f0 + fM. In the third build the two read
isolation up to 4.5 dB apart (ss_hot, high band), and the datasheet plots the model's. The model
now takes the conductance with TX on COM as above, and places TX at f0 + fM + 10 MHz. The TX
source's tones then lie on f0 + 10 MHz + k fM, so the model takes the networks again on that grid,
and its leak reaches RX at 30 MHz, where the duplex measure reads it. ``model_bench.py cl`` prints
the isolation of the model and of its own duplex run, and the row model_iso holds them within
2 dB at tt at both band centres:

.. list-table:: Model against transistors at tt, band centre (model bench at fd0213d)
   :header-rows: 1

   * - Band
     - CL model (dB)
     - CL transistors (dB)
     - Isolation model (dB)
     - Isolation transistors (dB)
   * - low
     - 6.82
     - 6.90
     - 31.20
     - 31.30
   * - high
     - 6.97
     - 7.19
     - 32.57
     - 32.07

The two changes were also tried one at a time on the parameter files of the last whole run's model
benches at tt (scratch runs, not kept). Placing TX 10 MHz higher moved the model's isolation from
31.64 to 31.24 dB in the low band and from 32.45 to 32.62 dB in the high band. The conductance with
TX on COM then moved it by -0.05 dB at both centres, so at tt the placement was the larger share.
TX on COM also lowered the model's conversion loss, by 0.03 dB in the low band and 0.17 dB in the
high band, which takes model_cl from 0.05 to 0.08 and 0.22 dB. We think the reason is that the
phase average keeps only the part of the TX modulation of the switches that falls on multiples of
fM. The products that the rest makes with the ANT tone are lost power in the transistors, and the
model does not see them.

The planted fault ``bank_open`` labels the far plate of the low-band shunt bank on B2 as y2p, so
the bank floats at RF. ``signoff sim signoff/cadmus_split.toml model_band --corner tt --at band=0``
on a clone with the patch applied read a worst low-band conversion loss of 8.18 dB at 480 MHz,
against 7.02 dB at 400 MHz without it (commit 2153ae2). The row model_cl_low misses without the
fault, because the macro misses the 7 dB limit at the tt band edges, so the fault could not show a
catch there. It is now aimed at model_iso_low, the model's worst isolation over the low band at tt
in 5 MHz steps, which a bank left unconnected moves far more than the conversion loss:

.. list-table:: model_band at tt, low band, 5 MHz steps (commit fd0213d)
   :header-rows: 1

   * - Tree
     - Worst CL (dB)
     - Worst isolation (dB)
   * - as built
     - 7.13 at 400 MHz
     - 30.7 at 460 MHz
   * - bank_open applied
     - 7.96 at 400 MHz
     - 19.7 at 470 MHz

The IIP3 tone plan
------------------

**The IIP3 product sat in the floor.** With -25 and -15 dBm per tone, both levels read a lower
third-order product of -92 to -96 dBm at RX, and a run at -15 dBm without TX read the same, so
iip3_slope measured the simulation's floor (-0.40 dB/dB) and iip3_high was only a lower bound. The
levels had to move up until the product stands 20 dB over that floor while the tones stay below
1 dB compression. We ran the iip3 deck at tt, high-band centre, at five levels with TX at 0 dBm
(the deck of the last whole run with ``p_tone`` edited, plain ngspice in ``build/ip/``, commit
968dfdd):

========  =============  =============  ===========  =========
Per tone  Lower tone CL  Product at RX  Local slope  iip3_dbm
========  =============  =============  ===========  =========
-10 dBm   7.22 dB        -88.3 dBm                   +25.5 dBm
-7.5 dBm  7.24 dB        -69.8 dBm      7.4 dB/dB    +20.0 dBm
-5 dBm    7.30 dB        -48.7 dBm      8.4 dB/dB    +13.2 dBm
-2.5 dBm  7.44 dB        -38.6 dBm      4.0 dB/dB    +11.8 dBm
0 dBm     7.75 dB        -34.2 dBm      1.8 dB/dB    +13.2 dBm
========  =============  =============  ===========  =========

The product first stands 20 dB over the floor at -7.5 dBm, and the lower tone's CL is still within
0.5 dB of its small-signal value at 0 dBm, so the iip3 bench now runs at -7.5 dBm per tone and
iip3_slope takes -7.5 and -2.5 dBm. It reads 6.24 dB/dB (``signoff sim signoff/cadmus_split.toml
iip3_slope --corner tt --at band=1 --at fpos=0 --samples 0``). The product does not follow a 3:1
slope anywhere between the floor and compression. It rises 7 to 8 dB/dB from -10 to -5 dBm, which
is the exponential turn-on of a conducting channel rather than a polynomial, and then flattens. The
off switches already sit at their threshold under TX alone (switch_off reads 0.60 V at this point
against a 0.43 V limit), so the tones' swing at COM most likely pushes them into subthreshold
conduction at the TX trough. That cause has not been isolated by a run of its own. iip3_high is
now the figure at -7.5 dBm, which is an intercept extrapolated from one level rather than a true
third-order intercept, and iip3_slope stays pending with the reason above. A pair at -5 and 0 dBm
reads 2.9 dB/dB only because it averages a steep and a flat stretch, so it was not taken.

Clock loss
----------

**The stopped divider left two gates at VDD.** With the bench clock stopped, ck equals ckb, and
the latches and the CML-to-CMOS converters settle at mid-levels. P1 and P3 sat at 1.4 V and G1 and
G3 at VDD, so TX passed to ANT at its own frequency only 9.9 dB below its level, and the macro drew
12.6 mW (clkstop testbench at tt, high-band centre, before the hold). The fix is a clock-activity
hold in cs_div2. Four small pumps (3.9 fF MIMs) lift a node ``act`` on every rising edge of the
converters' outputs, a long nfet mirrored from the divider's bias leaks it, and ``runb = NAND(act,
ena)`` takes the place of the enable on the cut-off devices of the two Q converters (now ``run``
takes the place of ``ena`` at the Q converters' first-stage NANDs). With qc and qbc low, every P is
low. The phases are held 16 to 17 ns after the last clock edge at tt, 36 ns at
ss_cold and 2 ns at ff_hot, and released 2.8 bench-clock cycles after EN rises. The hold adds
0.03 mW to the divider (6.55 mW at tt with the 1880 MHz clock), and the start-up row moves by at
most 0.04 cycles in the checks at tt, ss_cold and ff_hot. Since the single-mirror converters (Clock
path, "The converters lost a phase under mismatch at ss_cold"), a stopped converter's output rests
below its NAND's threshold, so every phase is low 1.2 to 1.6 ns after the stop at tt (clkstop, run
at de6e421), 2.1 ns at ss_cold and 0.9 ns at ff_hot (low band, lower edge), and the hold cuts the Q
converters 6.8 ns after the stop at tt, high-band centre (read in a scratch copy of the clkstop
deck that saved the hold's nodes, which is not kept). Since the clock pairs' hold sides were doubled
(Clock path, "The latches followed the 760 MHz clock under mismatch at ff_hot", which gives the
stopped converters' state and power), every phase is low 1.6 to 1.9 ns after the stop at tt
(clkstop, run at bf52ca8), 2.6 ns at ss_cold and 1.5 ns at ff_hot (low band, lower edge).

**A detector with a DC path would see a stopped clock as running.** The stopped converters rest
at mid-rail, where any logic or switched-capacitor detector whose switches share a DC path
conducts and keeps ``act`` high. The pump capacitor blocks DC, and each pump's switches are
driven from the converter's own first stage, which moves before its output, so a node is emptied
before a falling edge and joined to ``act`` before a rising one. A static input of any level can
then only empty ``act``.

**Gating all four converters would lock the hold.** The detector's only CMOS clock is the
converters' output, so gating all four would stop the signal that releases the hold. Only the two
Q converters are gated, and the I converters keep running while the hold is on.

**Every switch open does not take TX at 0 dBm.** With every gate at 0 V, COM is loaded only by the
off switches' capacitance, and TX at 0 dBm swings it by 0.57 V. An off switch then sees 0.57 V of
gate-to-channel voltage at the trough, and COM (or the TX pin in the low band) falls to -0.57 V.
The hold cannot mend this, so clkstop_switch_off and clkstop_rf_node_min stay pending, and the
datasheet limits TX to below -7 dBm while EN is low or the clock is stopped. Going from 0 to -6 dBm
of TX reduced the swing by only 4.4 dB, because at 0 dBm the junctions clamp part of it.

RANGE switching time
--------------------

The band-switch bias lines settle over tens of microseconds after RANGE changes, which no duplex
run can span. ``measure/range_switch.py`` steps RANGE with the clock path off
(``benches/range_step.sp``), records the bias nodes, and starts a duplex run in the new band from
the levels at each of nine times after the step. The high-band banks close within about 3 us, while
the low-band banks open along their 148 kOhm lines with a time constant near 20 us. Going into the
high band, CL is within 0.09 dB of its settled value from the first sample at 0.5 us on, because an
opening switch is already off once its gate falls. Going into the low band, the closing switches'
terminals must fall from 0.5 to 0.2 VDD along the slow line while their gates are already high, and
CL reads 9.62 dB at 0.5 us, 7.28 dB at 10 us, 7.04 dB at 20 us and 6.92 dB at 40 us against 6.89 dB
settled, so it is within 0.1 dB between 20 and 40 us after the step (``signoff sim
benches/datasheet.toml range_switch --corner tt --at band=B --at fpos=0``, cs_swbank and cs_clkdrv
extracted, work tree at 7b8a2af for B = 1 and 9e21053 for B = 0; a run for B = 0 before the clock-loss
hold, at 06c50ee, read the same within 0.03 dB). Each duplex run starts from the levels at its time and holds them for its
160 ns, so a point stands for the CL that the macro would have at that moment.

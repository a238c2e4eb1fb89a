Analog blocks
=============

Each block is one subcircuit in ``ip/``, one file a block, on the sky130 kit's
devices. Helper subcircuits inside a file carry the block's name as a prefix
(``retimer_dff``). Ports are listed inputs first, then outputs, then bias, then
``vdd vss``. Every logic signal swings from rail to rail.

Conventions
-----------

Devices are ``sky130_fd_pr__nfet_01v8``, ``pfet_01v8``, their ``lvt`` and
``hvt`` versions, ``res_high_po``, ``res_xhigh_po`` and ``cap_mim_m3_1``.
Every MOSFET carries its junction areas and perimeters (a single finger of width
``w`` has ``ad = as = 0.29*w`` and ``pd = ps = 2*(w + 0.29)``). A block that is
not drawn carries estimated wire capacitors named ``cw_*``: at least 2 fF on
every internal node and 0.1 fF per um of estimated route. The reason for each
size is a short comment beside the device.

The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, resistors and capacitors
high) and ff (1.89 V, -40 C, resistors and capacitors low).

Ports and contracts
-------------------

``vco``: ``vctrl band0 band1 band2 band3 band4 park out vdd vss``

- Frequency rises with ``vctrl`` over 0.4 to 1.4 V. ``vctrl`` is a gate.
- The band code is binary (``band4`` the MSB). A higher code adds capacitance,
  so the frequency falls.
- ``out`` is full swing and drives 50 fF (divider, retimer, output buffer and
  wire) with the duty cycle within 45 to 55%.
- ``park = 1`` stops the ring with ``out`` low.

``divider``: ``clk p0 p1 p2 p3 rst out vdd vss``

- Divides by N = 16 + P, with P = ``p3..p0`` from 0 to 8.
- P is captured on the rising edge of ``out`` and sets the length of the cycle
  that begins at that edge. It must be stable from 1 ns before that edge to
  0.3 ns after it.
- ``out`` is high for two to four ``clk`` periods and drives 20 fF.
- ``rst = 1`` holds ``out`` low. After release the first rising edge of ``out``
  comes a fixed number of ``clk`` periods later.

``retimer``: ``vco div swap rst pha phb vdd vss``

- The divider edge is retimed to a rising ring edge (``e0``) and delayed by one
  ring period (``e1``). With ``swap = 0``, ``pha`` carries ``e0`` and ``phb``
  carries ``e1``. With ``swap = 1`` they are exchanged.
- The final stage is a pair of load-matched mux flip-flops on the same ring
  edge, so the two rising edges are one ring period apart.
- ``swap`` changes only while ``pha`` and ``phb`` are both low.
- ``pha`` and ``phb`` each drive 20 fF. ``rst = 1`` clears both.

``pfd``: ``ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd vss``

- Two tri-state detectors: A compares ``ref`` with ``pha`` and B with ``phb``.
  ``up`` rises on the reference edge and ``dn`` on the divider edge. Both stay
  high together for about 0.57 ns at tt before the reset, which covers the
  dead zone and lets the pump switches finish steering.
- Each output and its complement cross within 20 ps and drive 16 pump units
  and their wire (100 fF).
- ``late`` is high while a pulse of path A has lasted longer than its
  threshold, about 5 ns at tt and at least 3.8 ns at every crossing. The
  widest pulse in lock is two ring periods at 0.8 GHz plus the reset overlap,
  at most 3.3 ns. One period comes from the delayed edge when ``swap`` is set
  and up to one more from the residue.

``cp_unit``: ``upa upa_b dna dna_b upb upb_b dnb dnb_b sel sel_b mute out dump vbn vbp vcn vcp vdd vss``

==================== ========= ==================================================
Port                 Direction Function
==================== ========= ==================================================
``upa`` .. ``dnb_b`` in        detector outputs of paths A and B, with complements
``sel`` ``sel_b``    in        ``sel = 1`` follows path B, ``sel = 0`` path A
``mute``             in        ``mute = 1`` steers both currents to ``dump``
``out``              out       the filter's summing node (``icp``)
``dump``             out       the filter's Vr follower
``vbn`` ``vbp``      bias      current source gates from the bias, 3.5 to 21 uA
``vcn`` ``vcp``      bias      cascode gates from ``cp_dac_levels``
``vdd`` ``vss``      supply
==================== ========= ==================================================

- The filter inverts, so ``up`` steers the unit's sink current from ``dump``
  to ``out`` (it pulls charge out of the summing node), and ``dn`` steers the
  source current from ``dump`` to ``out``. Both sources stay on.

Each current source feeds two legs, one to ``out`` and one to ``dump``. A leg
is a rail-driven switch next to the source, then a cascode whose gate sits on
``vcn`` (sink) or ``vcp`` (source), then, in the out leg only, the mute switch.
The cascodes hold the source's drain (``tn``, ``tp``) at one potential whichever
leg conducts, so the charge of a pulse no longer depends on where the summing
node sits when the pulse ends. Without them the drains followed ``icp`` during a
pulse and were pulled back to the dump level at reset, and the filter received
only 0.66 to 0.72 of the charge per unit of edge offset that ammeters at Vr
received.

The node between a switch and its cascode (``xn``, ``xp``) floats while its
leg is off and settles where the cascode stops conducting, about 0.2 V from
its level with the leg on (0.60 against 0.39 V in the sink, 0.95 against
1.21 V in the source, at tt). When the leg closes, the switch shares that node
with the source's drain, and the drain comes back only through the cascode,
slowly on the source side with its 96 um device. Until it does, the out leg
carries less than the source current. A dummy device on each floating node,
driven like the switch of the other leg, releases its channel charge into the
node as the leg closes and carries it most of the way to its on level. The
sink's dummy is a copy of its switch, and the source's is 6 um wide because
its drain recovers slowest. Each switch closes faster than it opens, so the
legs overlap and the drains never float.

Putting the switches above one shared cascode instead removes the floating
node, but then the cascode's drain follows the summing node during the pulse
and is pulled back to the dump level after it, and the filter received 11 to
15% less charge per unit of offset than the ammeters.

The bench ``pump_filter`` runs the detectors and the sixteen units at code 16,
all on path A, first into the real loop filter and then into sources at Vr,
and compares the charge per unit of edge offset against a zero-offset pair.
On the schematic, with 50 ps steps:

=============================== ========= ========= =========
Figure                          tt        ss        ff
=============================== ========= ========= =========
filter over ammeters, +200 ps   0.989     0.957     0.979
filter over ammeters, -200 ps   1.003     0.951     0.986
filter over ammeters, +600 ps   0.990     0.978     0.990
filter over ammeters, -600 ps   1.001     0.961     0.989
largest deviation               1.05%     4.90%     2.06%
zero-offset charge, ammeters    1.9 fC    2.0 fC    2.1 fC
zero-offset charge, filter      1.5 fC    1.1 fC    1.9 fC
up gain into ammeters           142.6 uA  110.5 uA  167.3 uA
down gain into ammeters         127.2 uA  106.0 uA  163.4 uA
summing node step at +600 ps    -49.1 mV  -38.3 mV  -60.4 mV
CPU time                        228 s     237 s     286 s
=============================== ========= ========= =========

With the dummies the zero-offset charge fell from about 24 fC to 2 fC at every
corner, and the largest deviation at tt from 4.12% to 1.05%. The down gain is
4.0% below the up gain at ss and 2.3% at ff, but still 10.8% at tt, although
the unit's DC currents into ``out`` agree within 0.3% (8.706 uA sink, 8.684 uA
source, tt, code 16). Larger source dummies (8 um) or dummies on the out legs
only leave the same gap at tt, and the run with 25 ps steps below shows that
most of it is numerical. In the locked loop both pulses last the reset
overlap, so the zero-offset charge over the gain sets the static offset, about
15 ps. The gap shows up as an asymmetry between large up and down errors.

The figures move with the time step. The same deck with 25 ps steps (direct
run at tt, 336 CPU s) reads 0.970, 0.996, 0.990 and 0.991 for the four ratios
(3.02%), 1.6 fC at zero offset, and 134.5 and 129.3 uA for the up and down
gains, so most of the 10.8% gap at tt is the 50 ps step and the gains agree
within 3.8%. The unit without dummies moved the same way (+200 ps read 1.041
with 50 ps steps and 0.972 with 25 ps). A run with still finer steps is
needed before the bench's step is set, and until then the last 2% of the
ratios and 6% of the gains are numerical.

``cp_dac``: ``upa upa_b dna dna_b upb upb_b dnb dnb_b sel0 .. sel15 mute out dump vbn vbp vdd vss``

- Sixteen units with their select buffers. ``dump`` is held at Vr by the loop
  filter's own follower.
- ``cp_dac_levels`` makes ``vcn`` and ``vcp`` for all sixteen units. A copy of
  the unit's source feeds a long lvt nfet diode above a copy of the sink's
  resistor, and a copy of the sink feeds a pfet diode below a copy of the
  source's resistor. The levels follow the trim code, the resistor corner and
  the cascodes' threshold, and leave the sink's drain 0.15 V (code 0) to 0.4 V
  (code 31) above its resistor. Each level is held by 7 pF of MIM capacitance
  against the gate kicks of the sixteen cascodes.

``opamp``: ``inp inn lp out ib vdd vss``

- Two-stage Miller amplifier. ``ib`` takes 10 uA from the bias into a
  diode-connected nfet.
- ``lp = 1`` cuts the bias tenfold and keeps the amplifier in regulation.

``loop_filter``: ``icp vr rst hold lp vctrl dump ib ibd vdd vss``

- R1 12 kOhm and C1 40 pF in series, with C2 1.2 pF, in the feedback of the
  op-amp, whose other input is Vr. R3 1 kOhm and C3 4 pF follow.
- ``hold = 1`` opens the T-switch between ``icp`` and the summing node.
  ``rst = 1`` shorts the feedback, so ``vctrl`` = Vr. The middle of each open
  T-switch goes to Vr.
- ``dump`` is a second op-amp, fed from ``ibd``, that follows Vr and takes the
  pump's dumped current.

``bias``: ``en vrsel0 vrsel1 trim0 trim1 trim2 trim3 trim4 vbn_cp vbp_cp ib_op ib_dump vr vdd vss``

- A beta multiplier with start-up. The pump reference is k VDD / R with the
  filter's resistor type, so that Icp R1 holds over the resistor corners.
- The trim code sets 3.5 uA (code 0) to 21 uA (code 31) a unit, in steps of at
  most 6%.
- ``vr`` is 0.9 V, or 0.7 V with ``vrsel0`` and 1.1 V with ``vrsel1``.
- ``ib_op`` and ``ib_dump`` each source 10 uA.
- The replicas that set ``vbn_cp`` and ``vbp_cp`` carry the unit's switch and
  cascode, with the cascode on a copy of the pump's own ``vcn``, so the
  replica's sink sits where the unit's sink sits at every trim code.

``outbuf``: ``in en out vdd vss``

- CMOS buffer into 0.5 pF. ``en = 0`` holds ``out`` low.

Retimer layout
--------------

The retimer is the first block drawn, because its two mux flops set the path
mismatch that the DAC cannot cancel. ``layout/retimer.py`` draws it with
``klayout.db`` on the kit's layers (``make layout`` writes
``build/layout/retimer.gds``, and ``make layout-png`` renews
``doc/retimer_layout.png``). Each leaf subcircuit is one cell, 5 um tall, on a
column template in which diffusion contacts and gates alternate on a 0.36 um
pitch. The vdd and vss rails run on met1 with their taps under them, and the
nets inside a cell use ten met1 tracks. The top places the cells in three rows
(gates, flops and latch, then the five mux flops) and wires them on met3
tracks, with met2 drops to the pins and met4 risers between rows, all at
coordinates listed in the script. The flops of ``pha`` and ``phb`` are mirror
images about the centre of FF5, as are the delay flop and its spare, and
``e0`` and ``e1`` run to the same length between two copies of the static
``rstb``. The block is 70.8 by 17.0 um (1205.7 um2).

``signoff/retimer.toml`` judges the block: zero errors in the kit's KLayout
deck and in Magic's rules, a match of the extracted netlist with
``ip/retimer.sp`` less its ``cw_*`` wire estimates (``make layout`` writes that
copy to ``build/layout/lvs/``), and rows ``hold_changes``, ``spacing`` and
``spacing_edges`` on the extracted netlist (capacitance only). The planted
fault ``retimer_clock_via`` leaves out the via between the clock track and the
drop to the phase-A mux flop, which LVS reports. The benches of
``signoff/mikal.toml`` simulate the retimer's schematic, whose ``cw_*``
estimates carry the drawn wiring: ``make wire-estimates`` extracts the block
and sets each estimate to the net's extracted capacitance (the mean over the
instances for a net inside a leaf cell, and the coupling of ``ck`` and
``ckb`` as a capacitor of its own).

Drawn wiring of the longest nets, total to every other net:

=============== ================================
Net             Drawn, fF
=============== ================================
ck, ckb         80.0, 84.3 (20.6 between them)
rstb            93.6
sdn, sdp        23.1, 22.8
sw, swb         18.5, 19.0
e0, e1          18.0, 18.0
divd            13.8
sel_r           12.6
=============== ================================

The extracted ``divd`` at first took 268 ps from ``divp`` at ss, against
106 ps on the schematic without wire loads. That moved the FF4 pair's own
decision point into the range where the arbiter selects it, so at a divider
phase near 320 ps the latency stepped by a ring period with no change of the
pick. ``xd4`` is now the wider inverter, which gives 200 ps, and the latency
again steps only where the select changes (coarse sweep at ss, extracted).

The clock drivers ``xc2`` and ``xc4`` are 6/12 um, sized for the drawn clock
nets, which carry about 80 fF of wiring and 35 fF of gates each. Bench
``spacing`` drives the extracted block as the loop does: a clean ring clock
(30 ps edges) through the ring's output inverter, the divider at a static
modulus and the output buffer into 0.5 pF on the same node, and ``pha`` and
``phb`` loaded by the detectors, with 115 fF on each detector output, and a
logic input. It runs 1.2 GHz at N = 24 and 1.1625 GHz, the ring frequency of
N = 23.25, at N = 23, with ``swap`` alternating from cycle to cycle, and
judges the last three of five divider cycles at each. Row ``spacing`` holds the ``pha`` to ``phb``
spacing to one ring period within a quarter period, and row
``spacing_edges`` counts judged cycles without exactly one clean pulse on
each output. Besides tt, ss and ff it runs at ss, -40 C and 1.71 V (corner
``ss_cold``), where the clock chain is slowest against the ring period. The
block has no resistor or MIM, so resistors and capacitors low read the same
there.

On the extracted block (``signoff sim signoff/retimer.toml spacing``, one run
at each corner):

=========================================== ========= ========= ========= =========
Figure                                      tt        ss        ff        ss_cold
=========================================== ========= ========= ========= =========
spacing at 1.2 GHz, ring periods            1.0007 to 0.9998 to 1.0004 to 0.9994 to
                                            1.0011    1.0003    1.0009    1.0003
spacing at 1.1625 GHz, ring periods         1.0020 to 1.0003 to 1.0005 to 0.9997 to
                                            1.0024    1.0009    1.0008    1.0004
edge faults, both frequencies               0         0         0         0
latency at 1.2 GHz, ring periods            3.95      3.95      2.96      3.99
``ck`` after the ring's edge, 1.2 GHz       136 ps    174 ps    111 ps    171 ps
``ckb`` falling after ``ck`` rising         72 ps     100 ps    52 ps     82 ps
highest ``ck``, 1.2 GHz                     1.84 V    1.75 V    1.93 V    1.76 V
CPU time of bench ``spacing``               217 s     194 s     248 s     198 s
=========================================== ========= ========= ========= =========

The schematic with these estimates predicts the drawn block. The same deck
run by hand on ``ip/retimer.sp`` at ss, -40 C reads ``ck`` 162 ps after the
ring's edge, ``ckb`` 74 ps after ``ck``, and a spacing of 1.0008 to 1.0013
ring periods at both frequencies, with the latency 0.02 period shorter than on
the extracted block.

Bench dac on the drawn block (``signoff sim`` with the retimer's layout key,
one run a corner) meets every row: dac_cancel reads 21.79, 23.58 and
23.03 dB at tt, ss and ff, and dac_charge 0.43, 0.42 and 0.56 units. The loop and model
benches have not run on the drawn block with these clock drivers, so the
benches of ``signoff/mikal.toml`` still simulate the schematic, and the
pending list carries the drawn block's return to the loop.

The arbiter's decision points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The select register takes the majority of the last two picks and its own
state, so it changes only when two picks in a row agree. FF3 holds the pick
inverted and ``xpi`` restores it, so after reset the pick stands at 1 and the
previous pick and the select at 0, and the first vote takes the first pick. Bench ``hold`` holds
the divider at five phases 1 ps apart across each decision point, three
reference periods each, with the ring at 1.2 GHz and N = 8. It counts changes
of the pick within a phase, changes of the select beyond the one at each
point, and latency steps other than the one at FF2's point. The decision
points come from ``make retimer-points CORNER=ss`` (``bench/retimer_points.sp``,
a sweep of a fortieth of a ring period and then of 1 ps a reference period)
and are parameters of each corner in ``signoff/retimer.toml``. If the block
moves them, the windows no longer cross them and the bench prints no figure.
Both benches run at reltol 1e-4, because at the default the solver's error
moved FF2's point at ff by a whole step of the sweep.

On the extracted block (``make retimer-points`` and ``signoff sim
signoff/retimer.toml hold`` at each corner, one run each):

=========================================== ============ ============
Figure                                      ss           ff
=========================================== ============ ============
FF2's decision point, after the ring's edge 435.58 ps    462.25 ps
FF1's decision point                        761.92 ps    793.58 ps
changes, row ``hold_changes``               0            0
latency over the windows, ring periods      3.16 to 4.17 2.84 to 3.84
CPU time of bench ``hold``                  98 s         148 s
CPU time of ``make retimer-points``         271 s        402 s
=========================================== ============ ============

The same bench on the schematic from before the change, at ss with its points
at 317.4 and 671.6 ps, counted 22 changes (6 of the pick, 8 of the select and
8 of the latency): the pick alternated every period at FF2's point, and the
latency with it.

Crossings
---------

Each block's shortest bench ran once at the crossings that the specification's
ranges allow: ss at -40 C, ff at 105 C and 1.71 V, ss with resistors and
capacitors low, and ff with them high (``make crossing-BENCH CROSSING=NAME``,
from ``bench/crossings.toml``, on the schematic).

========================= ========= ========== ========= ==========
Figure                    ss_cold   ff_hot_low ss_rc_low ff_rc_high
========================= ========= ========== ========= ==========
bias trim step, %         5.94      5.92       5.92      5.94
bias start-up faults      0         0          0         0
filter margin at 2.4 MHz  58.6 deg  61.8 deg   61.9 deg  58.6 deg
ring range, GHz           0.479 to  0.776 to   0.770 to  0.402 to
                          1.234     1.894      1.628     1.314
ring least band overlap   10.6%     18.1%      8.6%      28.2%
========================= ========= ========== ========= ==========

The first bias run at ff_hot_low counted one start-up fault (Vr of 57 mV with
the bias off), which the ladder's pull-down now clears. The ring covers 0.8
to 1.2 GHz at every crossing, with thin margins where the MIM bank and the
res_high_po reference move against each other (0.770 GHz at ss_rc_low,
1.314 GHz at ff_rc_high).

The divider, retimer, pump, op-amp and output buffer sweeps ran at the same
four crossings (``make crossing-divider CROSSING=ss_cold`` and so on, one run
each, on the schematic). None of these benches has a row in signoff, so each
figure is held here to the fault count that its bench keeps, to the contract
in `Ports and contracts`_ or to the loop's budget at tt. The muted cycle is
held to the 1 fC that the bench allows in its reset cycle. A dash means no
limit is set.

Divider, 1.6 GHz for counting and latency, 1.2 GHz at P = 8 for power (2.2 to
2.8 CPU minutes a crossing):

============================ ============ ========== ========== ========== ==========
Figure                       Limit        ss_cold    ff_hot_low ss_rc_low  ff_rc_high
============================ ============ ========== ========== ========== ==========
modulus and pattern faults   0            0          0          0          0
mean of the 7 7 7 8 pattern  23.25        23.249     23.250     23.250     23.250
out high, clk periods        2 to 4       2.92       2.95       2.92       2.97
latency                      0.3 to 0.6   570 ps     423 ps     569 ps     352 ps
                             ns
first edge after reset       fixed        2 periods  2 periods  2 periods  2 periods
power, mW                    2            0.49       0.54       0.52       0.62
============================ ============ ========== ========== ========== ==========

Retimer, 1.2 GHz with the divider phase swept over one ring period in 40
steps and swap toggled every reference period, on the schematic with the
drawn wiring as its estimates and the 6/12 um clock drivers (3.3 to 3.6 CPU
minutes):

============================ ============ ========== ========== ========== ==========
Figure                       Limit        ss_cold    ff_hot_low ss_rc_low  ff_rc_high
============================ ============ ========== ========== ========== ==========
edge faults                  0            0          0          0          0
pha to phb spacing error     208 ps       7.9 ps     1.1 ps     1.8 ps     0.8 ps
path mismatch                \-           0.80 ps    0.16 ps    0.19 ps    0.13 ps
clock to output              \-           572 ps     391 ps     536 ps     325 ps
latency, ring periods        2.8 to 4.1   3.11 to    2.89 to    3.09 to    2.81 to
                                          4.09       3.87       4.07       3.79
reset clears both outputs    yes          no         yes        no         yes
power, mW                    4            1.31       1.36       1.33       1.61
============================ ============ ========== ========== ========== ==========

The drawn block itself runs rows ``spacing`` and ``spacing_edges`` at ss,
-40 C and 1.71 V as a corner of ``signoff/retimer.toml`` (`Retimer layout`_).

Detectors and pump, the sixteen units at code 16 unless noted, with the
bias (12 to 25 CPU minutes):

============================ ============ ========== ========== ========== ==========
Figure                       Limit        ss_cold    ff_hot_low ss_rc_low  ff_rc_high
============================ ============ ========== ========== ========== ==========
unit current, code 0 and 31  3.5 and 21   3.09 and   3.65 and   3.84 and   3.26 and
                             uA at tt     18.4 uA    21.7 uA    22.8 uA    19.5 uA
up/dn mismatch, worst code   \-           1.11%      1.69%      1.49%      0.52%
charge gain over +-500 ps    \-           121.9 uA   142.8 uA   149.1 uA   128.9 uA
nonlinearity over +-500 ps   \-           2.92%      1.15%      2.12%      1.27%
charge at zero offset        \-           -1.0 fC    -4.5 fC    -3.0 fC    -2.8 fC
polarity faults              0            0          0          0          0
select faults                0            1          1          0          1
charge in the muted cycle    1 fC         27.8 fC    33.3 fC    68.8 fC    7.3 fC
reset faults                 0            1          1          1          1
late faults                  0            0          0          0          0
late flag after              3.3 to 9 ns  3.73 ns    1.88 ns    2.23 ns    2.81 ns
reset overlap                \-           672 ps     574 ps     757 ps     417 ps
complement crossing skew     20 ps        21.3 ps    20.2 ps    29.9 ps    9.8 ps
power, mW                    1.8          0.60       0.73       0.72       0.75
============================ ============ ========== ========== ========== ==========

Op-amp (0.4 to 0.6 CPU minutes):

============================ ============ ========== ========== ========== ==========
Figure                       Limit        ss_cold    ff_hot_low ss_rc_low  ff_rc_high
============================ ============ ========== ========== ========== ==========
GBW in the filter            100 MHz      184 MHz    106 MHz    106 MHz    313 MHz
least gain, 0.4 to 1.4 V     60 dB        74.9 dB    63.6 dB    68.8 dB    75.9 dB
output range at 60 dB        0.4 to 1.4 V 0.15 to    0.25 to    0.20 to    0.15 to
                                          1.55 V     1.40 V     1.45 V     1.70 V
phase margin in the filter   \-           104 deg    79 deg     77 deg     98 deg
phase margin in lp           \-           60 deg     46 deg     45 deg     62 deg
phase margin as follower     \-           53 deg     43 deg     42 deg     48 deg
offset at Vr                 \-           -0.9 mV    -4.5 mV    -1.4 mV    -1.2 mV
error at the 0.7 V tap       \-           -2.7 mV    -17.1 mV   -3.6 mV    -1.8 mV
dump follower, lock and step \-           4.5 and    5.7 and    5.7 and    4.5 and
                                          17.9 mV    22.5 mV    22.4 mV    17.9 mV
power, mW (lp)               0.6          0.51       0.57       0.55       0.61
                                          (0.12)     (0.13)     (0.13)     (0.14)
============================ ============ ========== ========== ========== ==========

Output buffer, 1.2 GHz into 0.5 pF (a few CPU seconds):

============================ ============ ========== ========== ========== ==========
Figure                       Limit        ss_cold    ff_hot_low ss_rc_low  ff_rc_high
============================ ============ ========== ========== ========== ==========
duty cycle                   \-           47.3%      49.4%      48.7%      48.6%
rise and fall, 10 to 90%     \-           166 and    104 and    126 and    109 and
                                          121 ps     111 ps     120 ps     84 ps
delay                        \-           317 ps     244 ps     313 ps     201 ps
disabled output              low          1.5 uV     160 uV     3.5 uV     2.0 uV
power, mW                    3            2.83       2.46       2.44       3.48
============================ ============ ========== ========== ========== ==========

Every block still works at every crossing. No bench counts a divider,
retimer or polarity fault, and the op-amp keeps 60 dB over the whole control
range. These cases miss a limit:

- The pump's mute and reset checks fail at all four crossings, and its
  select check at all but ss_rc_low, as they do at tt. They come from the
  sweep's own schedule and not from the pump, as explained with the pump
  sweep below. The rerun at ff_hot_low with the new schedule counts none.
- The late flag of the first run rose 1.88 ns into a pulse at ff_hot_low and
  3.73 ns at ss_cold. Its ramp is an xhigh_po resistor into a MIM capacitor,
  so it follows the resistor and capacitor corners and the temperature. In
  lock at an integer N with swap set, path A carries the delayed edge, so its
  pulse lasts one ring period plus the reset overlap, 1.25 ns + 0.57 ns =
  1.82 ns at 0.8 GHz and ff_hot_low, and the residue can add one more ring
  period. The flag would have risen in lock there. The resistor is now 16 um
  long instead of 7 um, which puts the threshold at 5.1 ns at tt, 3.8 ns at
  ff_hot_low and 7.4 ns at ss_cold (a late-only testbench outside the
  project, on the schematic). The pump sweep now checks that a pulse of two
  ring periods at 0.8 GHz leaves ``late`` low and that a 9 ns pulse sets it.
  The ff_hot_low column above comes from the first run; its rerun with the
  new ramp and schedule is given with the pump sweep below.
- The detector outputs and their complements cross up to 29.9 ps apart at
  ss_rc_low, and 21.3 ps and 20.2 ps at ss_cold and ff_hot_low, against the
  20 ps of the contract. At ss_rc_low and ff_hot_low the worst edge is the
  rise of ``dn``, which comes before the fall of ``dn_b``, and at ss_cold it
  is the fall of ``up``. The complement path of the line driver begins with
  a transmission gate, whose 0.42 um pfet passes the rising edge of ``q``, so
  at 105 C that edge reaches ``dn_b`` later than the true path's first
  inverter reaches ``dn``. A wider pfet in that gate is the likely mend. It
  has not been simulated yet.
- The output buffer draws 3.48 mW at ff_rc_high, above its 3 mW at tt,
  because the supply is 1.89 V and the 0.5 pF MIM load of the bench is 11%
  high. The load alone takes 2.4 mW there.
- The retimer's outputs clear 1.19 ns after ``rst`` rises at ss (the same
  sweep at that corner), where the sweep looks for them low from 1 ns on, so
  the reset check fails at ss_cold and ss_rc_low as well. ``rstb`` carries
  94 fF of drawn wiring and the clears of twelve flops and a latch from one
  2/4 um inverter, and falls 478 ps after ``rst``. The contract sets no time
  for the clear. A wider ``xr3`` is the likely mend. It has not been drawn
  yet.

Some figures pass but are close to their limits. The op-amp has 106 MHz of
GBW at ff_hot_low and ss_rc_low, and at ff_hot_low its output range ends at
exactly 1.40 V. Its follower error at the 0.7 V tap reaches -17.1 mV at
ff_hot_low (-3.5 mV at the 1.1 V tap), so the trim's gain measurement would
read the ring gain about 3.6% high there, beyond the 1.5% that the trim
assumes. The pump's unit current follows VDD/R on purpose, so that Icp R1
holds. It spans 3.09 to 3.84 uA at code 0 and 18.4 to 22.8 uA at code 31,
with the low ends at the high resistor corners where R1 is high too.

Recorded block sweeps
---------------------

The full block sweeps run outside CI (``make bench-pump`` and so on, from
``bench/blocks.toml``), because each takes 6 to 26 CPU minutes. Their results
are kept here, misses included.

Detectors and pump, ``make bench-pump CORNER=tt`` on the schematic, with the
0.57 ns reset overlap (21 CPU minutes). These figures are from the unit
before the cascodes were added to its legs, and the sweep has not run on the
present unit yet:

============================== ========== ===========================================
Figure                         Value      Note
============================== ========== ===========================================
unit current, code 16          141.5 uA   sixteen units, up; dn 141.3 uA
up/dn mismatch, worst code     0.57%
charge gain over +-500 ps      137.9 uA   slope of charge against offset
nonlinearity over +-500 ps     1.41%      of the full-scale charge
charge at zero offset          -3.1 fC    about 22 ps of static phase error
polarity faults                0
select faults                  1          last select step, from the schedule
charge in the muted cycle      14.0 fC    edge charge of the mute release
reset faults                   1          edge charge carried over, no up pulse
late faults                    0          late rises 2.48 ns into a 3.5 ns pulse
reset overlap                  561 ps
complement crossing skew       17.2 ps
power                          0.72 mW
============================== ========== ===========================================

The select, mute and reset misses come from the sweep's schedule, not from
the pump. The bench integrates each cycle's charge from 2 ns before its
reference edge to 2 ns before the next one, with 20 ps breakpoints only
from 0.8 ns before each reference edge and steps of up to 1 ns elsewhere.
The select count steps 8 ns before a reference edge, so each window of the
select test holds one select change, whose small kick cancels in the steps.
The window of the last step (cycle 33) also holds the return of all sixteen
selects to path A and the rise of ``mute``. The fall of ``mute`` and the
rise of ``rst``, 5 ns before cycle 35, land in the muted cycle's window. After
each of these edges the current in the ideal source at ``out`` swings
between about +58 and -58 uA on successive steps at tt until the breakpoints
of the next cycle begin, so the share of the edge's charge that falls on
either side of a window boundary is arbitrary.

We reran the code 16 transient of this bench at tt and at ff_hot_low with the
windows of cycles 33 to 35 split around those edges (a copy of the deck
outside the project, on the schematic). At tt it reproduced the three misses
exactly:

========================================== ============ ============
Part of the window, charge drawn from out  tt           ff_hot_low
========================================== ============ ============
cycle 33, return of the selects            0.25 fC      0.50 fC
cycle 33, rise of ``mute``                 -9.66 fC     -24.3 fC
cycle 34, first 1.5 ns (ringing)           -7.88 fC     2.92 fC
cycle 34, the muted pulses                 0.000 fC     0.000 fC
cycle 34, fall of ``mute`` and rise of     21.9 fC      30.4 fC
``rst``
cycle 35, first 1.5 ns (ringing)           14.7 fC      -73.0 fC
cycle 35, the pulses in reset              0.000 fC     0.000 fC
========================================== ============ ============

The muted and reset pulses deliver no charge (under 0.001 fC), and with
``rst`` held the current in ``out`` is the leakage that flows between pulses
(0.21 nA at ff_hot_low). The muted-cycle figure is the charge of the two
mute edges, and the reset-cycle figure is the ringing that follows the mute
release into the next window. The select miss is the rise of ``mute``, which
the window of cycle 33 keeps in part. The same holds at the four crossings,
where the three figures change sign and size from run to run (see
`Crossings`_).

The sweep's schedule has since been changed. It now has 38 cycles at 50 MHz.
The mute rises 8 ns after the reference edge of cycle 34, and the mute falls
and ``rst`` rises at the same point of cycle 36. Neither cycle is measured,
so the muted cycle is 35 and the reset cycle 37. The count stays at 16
until the window of the reset cycle has closed, and both paths lag by 500 ps
from cycle 34 on, so the muted and reset pulses reach the selected path. The
20 ps breakpoints now also run for 0.6 ns before each window opens and for
2 ns after each select, mute and reset edge, so no window opens while the
current in ``out`` still rings. Cycle 0 carries a pulse of two ring periods
at 0.8 GHz, which must leave ``late`` low, and cycle 16 a 9 ns pulse, which
must set it. The slowest threshold is 7.4 ns at ss_cold, far above the
3.5 ns test pulse of the first schedule.

With the new schedule and the 16 um late resistor, the sweep at ff_hot_low
(``make crossing-pump CROSSING=ff_hot_low``, on the schematic, 878 CPU
seconds) counts no fault:

============================== ========== ===========================================
Figure                         Value      Note
============================== ========== ===========================================
select faults                  0          step -5.38 fC
charge in the muted cycle      0.0016 fC
reset faults                   0
late faults                    0          late rises 3.78 ns into a 9 ns pulse
charge gain over +-500 ps      142.9 uA   unchanged
complement crossing skew       20.2 ps    unchanged
============================== ========== ===========================================

The runs of the new schedule at tt and ss_cold ran out of the sweep's 30
minute allowance on a loaded machine (28.5 and 26 CPU minutes without
finishing), so the tt table above still comes from the first schedule. The mute edges
themselves move a few tens of fC through ``out``, which the loop sees once at
each standby entry and exit (under 1 mV on C1).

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
- ``late`` is high while a pulse of path A has lasted more than 2.5 ns.

``cp_unit``: ``upa upa_b dna dna_b upb upb_b dnb dnb_b sel sel_b mute out dump vbn vbp vdd vss``

- ``sel = 1`` follows path B, ``sel = 0`` path A.
- The filter inverts, so ``up`` steers the unit's sink current from ``dump``
  to ``out`` (it pulls charge out of the summing node), and ``dn`` steers the
  source current from ``dump`` to ``out``. Both sources stay on.
- ``mute = 1`` steers both currents to ``dump``.
- ``vbn`` and ``vbp`` come from the bias, which sets 3.5 to 21 uA a unit.

``cp_dac``: ``upa upa_b dna dna_b upb upb_b dnb dnb_b sel0 .. sel15 mute out dump vbn vbp vdd vss``

- Sixteen units with their select buffers. ``dump`` is held at Vr by the loop
  filter's own follower.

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

``outbuf``: ``in en out vdd vss``

- CMOS buffer into 0.5 pF. ``en = 0`` holds ``out`` low.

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
the bias off), which the ladder's pull-down now clears. The ring covers 0.8 to 1.2 GHz at every crossing, with thin margins where
the MIM bank and the res_high_po reference move against each other (0.770 GHz
at ss_rc_low, 1.314 GHz at ff_rc_high). The divider, retimer, pump, op-amp and output
buffer sweeps have not been run at the crossings yet, which ``signoff/pending``
lists.

Recorded block sweeps
---------------------

The full block sweeps run outside CI (``make bench-pump`` and so on, from
``bench/blocks.toml``), because each takes 6 to 26 CPU minutes. Their results
are kept here, misses included.

Detectors and pump, ``make bench-pump CORNER=tt`` on the schematic, with the
0.57 ns reset overlap (21 CPU minutes):

============================== ========== ===========================================
Figure                         Value      Note
============================== ========== ===========================================
unit current, code 16          141.5 uA   sixteen units, up; dn 141.3 uA
up/dn mismatch, worst code     0.57%
charge gain over +-500 ps      137.9 uA   slope of charge against offset
nonlinearity over +-500 ps     1.41%      of the full-scale charge
charge at zero offset          -3.1 fC    about 22 ps of static phase error
polarity faults                0
select faults                  1          one of 16 select steps off by over 25%
charge in the muted cycle      14.0 fC    open: the muted cycle should carry none
reset faults                   1          open: charge or an up pulse in reset
late faults                    0          late rises 2.48 ns into a 3.5 ns pulse
reset overlap                  561 ps
complement crossing skew       17.2 ps
power                          0.72 mW
============================== ========== ===========================================

The select, mute and reset misses are not examined yet and stand in
``signoff/pending``. A short direct run of the sixteen units with ``mute``
high and a zero-offset pulse pair every 20 ns gave no measurable charge
(below 0.01 fC a cycle), so the muted-cycle figure may come from the sweep's
own timing rather than from the pump.

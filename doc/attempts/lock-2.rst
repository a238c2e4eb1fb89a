Lock at every corner, attempt 2: park the sink's node under the out cascode
==========================================================================

Why the loop settles off zero
-----------------------------

With the cascoded pump the loop settles about -85 ps from zero at tt, where
the model, on the offset charge that the pump's decks measure, settles at
+11 ps. An open-loop deck reproduces it without the ring: the dac bench's
sequence deck set to N = 24, fraction 0, DAC, swap and DWA on, trim 11, a
1.2 GHz clock, sixteen units into the real filter through an ammeter. The net
charge a reference cycle crosses zero at -61 ps of edge offset (schematic,
tt, two offsets, 20 ps steps). A one-unit deck (bias, cascode levels, real
detectors, one unit into Vr, trim 11) then splits it up:

=============================================== ====================
Case (tt)                                       charge a unit, fC
=============================================== ====================
both detectors on one edge, 20 ns apart         -0.128
the late detector 833 ps after the early one    -0.429
=============================================== ====================

Negative is sink. When the late path's detector resets, about 1.4 ns after
the early edge, the unit's path-mux gates pass a kick to its switch gates
(``gn_dump`` and ``gp_out`` dip about 65 mV, ``gn_out`` rises about 48 mV),
although the unit is on the early path. The kick lands on ``xn``, the node
under the sink's out cascode, which floats while the leg is off. It climbs
from 0.455 to 0.53 V over the cycle, refilled from the summing node through
the cascode, and that refill is the extra sink. The source's ``xp`` sits
beyond its cascode's conduction and gives little back. Both the model
bench's pump deck and bench ``pump_filter`` fire both detectors on one edge,
so neither sees it.

Change
------

The sink's dummies on ``xn`` and ``yn`` (``xmdn_out``, ``xmdn_dump``) were
widened from 2 to 4 and 6 um, so that their channel charge parks ``xn`` above
the level where its out cascode conducts while the leg is off. A keeper was
also tried: a device on ``vcn``, gated by ``gn_dump``, that refills ``xn``
from ``dump``.

Results
-------

Schematic, one-unit deck with the late detector 833 ps after the early one
(charge a unit a cycle from cycle 7), the open-loop deck at tt, and
``signoff sim signoff/mikal.toml pump_filter``:

============================ ========== ========== ========== ==============
Figure                       committed  dummies    dummies    keeper w=8
                             (w=2)      w=4        w=6
============================ ========== ========== ========== ==============
unit deck, tt                -0.429 fC  -0.264 fC  -0.192 fC  +0.258 fC
unit deck, ss                -0.277 fC             +0.091 fC
unit deck, ff                -0.757 fC             -0.593 fC
``xn`` while off, tt         0.455 to   0.61 V     0.70 V
                             0.53 V
open-loop zero crossing, tt  -61 ps                about -26
                                                   ps
pump_filter_charge, tt       1.05%                 2.23%
pump_filter_charge, ss       4.90%      6.84%      7.01%      8.17%
============================ ========== ========== ========== ==============

Widening only the out leg's dummy to 4 um read 6.51% at ss.

Verdict
-------

Parking ``xn`` removes most of the late-path charge at tt, but it moves the
charge that every pulse takes from ``xn`` at turn-on, and at ss that breaks
row ``pump_filter_charge`` (7.0% against its 5%): the sink's up gain at ss
rises from 110 to 117 to 123 uA. The keeper moves the whole swing of ``xn``
off the summing node and turns the unit into a net source. Neither is in the
design. Two mends that leave the drain nodes alone are still to try: the path
selected before the switch gates, so that the unused path's edges never reach
them, and ``sel`` and ``sel_b`` made to overlap high rather than low (about
7 ps of the error at tt).

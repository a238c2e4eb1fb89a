Pump filter charge, attempt 1: one cascode under the steering switches
======================================================================

Where the charge goes
---------------------

The cascoded unit meets row ``pump_filter_charge`` but has 24 fC of charge at
zero offset and a down gain 11 to 13% below its up gain. We ran the bench's
stimulus into the ammeters alone at tt, with 50 ps steps, and probed unit 0.
The unit's switch sits under its cascode, so the node between them (``xn``,
``xp``) floats while its leg is off and settles where the cascode just stops
conducting. Its level off and on is:

================ ========= ========= ===================================
Node             off       on        drain of the source at turn-on
================ ========= ========= ===================================
``xn`` (sink)    0.604 V   0.39 V    ``tn`` rises from 0.385 to 0.445 V
``xp`` (source)  0.953 V   1.21 V    ``tp`` falls from 1.259 to 1.211 V
================ ========= ========= ===================================

When a leg turns on, its switch shares the floating node with the source's
drain. The drain then has to come back through the cascode alone, and until it
has, the cascode passes less than the source current. On the source side the
drain carries the 96 um source device and recovers slowly. ``tp`` is still
20 mV low 850 ps after the switch closes, and in the widest down pulse the
sixteen sources deliver 78 uA to ``out`` 250 ps after their switches close and
84 uA 350 ps after, still rising when the up pulse starts. The sink recovers
faster, which leaves the gap between the gains. The charge lost in each pulse
also differs between the two sides, which is most of the zero-offset charge.

Change
------

Each side gets one cascode on the source's drain, and the two steering
switches sit above it (``cn``, ``cp``), then the mute switch in the out leg as
before. The dump leg gets an always-on copy of the mute switch, so the
cascode's drain sits at the same level whichever leg conducts. The bias
replica's switch and cascode swap places to match.

Results
-------

Schematic at tt, 50 ps steps. The first column is the committed unit.
``signoff sim signoff/mikal.toml pump_filter --corner tt`` for the bench
figures, and the ammeter run above for the node levels.

=============================== ============= ==============
Figure                          switch under  switch over
                                cascode       cascode
=============================== ============= ==============
filter over ammeters, +200 ps   1.041         0.890
filter over ammeters, -200 ps   1.034         0.846
filter over ammeters, +600 ps   1.013         0.890
filter over ammeters, -600 ps   1.023         0.864
``charge_err_pct``              4.12          15.40
zero-offset charge, ammeters    23.9 fC       -1.0 fC
zero-offset charge, filter                    3.0 fC
up gain into ammeters           131.3 uA      139.2 uA
down gain into ammeters         115.1 uA      144.6 uA
summing node step at +600 ps    -40.5 mV      -54.5 mV
CPU time                        256 s         259 s
=============================== ============= ==============

In the ammeters the new unit does what it should. The cascodes' drains hold
their level through every edge (``tn`` 0.389 V, ``tp`` 1.247 to 1.250 V), the
zero-offset charge is 1 fC and the two gains are within 4%. Into the filter,
however, the unit loses 11 to 15% of the charge per unit of offset. The
cascode's drain now follows the summing node while the out leg conducts and
is pulled back to the dump level when it stops, so each pulse leaves
``C(cn) * (Vr - icp)`` of its charge in the dump leg. With about 10 fF on
``cn`` in each of sixteen units and a summing node 54 mV down at the end of a
600 ps pulse, that is 9 fC of the 83 fC the pulse carries, which is the loss
we see. The first cascoded unit put the cascode above the switch for exactly
this reason.

Verdict
-------

Not met, and reverted. By our estimate the diffusions of the cascode and the
two switches make more than half of the 10 fF on ``cn``, so shrinking the node
cannot take 15% down to under 5%. What the unit needs is a switch node that neither floats nor
follows the summing node. A second cascode per leg above the switches would
keep the summing node off ``cn``, but the stack then has no room at the 0.7 V
tap at high trim codes. The unit instead keeps its cascodes above the switches
and gets a dummy device on each floating node, driven like the other leg's
switch, which carries the node towards its on level as the leg closes. That
change and its figures are in Analog blocks, under ``cp_unit``.

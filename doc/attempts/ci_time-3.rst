CI time, attempt 3: a longer time step in the loop, and a settling run on a digital ring
========================================================================================

The whole transistor loop is the largest part of CI: 1908 to 2454 CPU s a
corner for its 21 reference cycles in the clean-clone CI run of 0d32912, at
about 46 points a ring period with the step capped at 20 ps. Two levers were
measured at tt.

A longer largest step
---------------------

The loop bench's tuning, placement and loop decks were run with the largest
step at 10, 30 and 40 ps instead of 20 ps (``signoff sim signoff/mikal.toml
loop --corner tt``, schematic, each in its own checkout of 0c50f07):

=========== ============= ========== =========== ============ ==============
largest     Vctrl preset  loop deck  settled     largest of   model_match
step        for 1.2 GHz   CPU s      error, ps   last 10, ps  %
=========== ============= ========== =========== ============ ==============
10 ps       0.896 V       3361       -85.4       89.6         13.0
20 ps (CI)  0.896 V       2179       -83.9       88.5         13.1
30 ps       0.907 V       1917       -105.7      112.2        14.1
40 ps       0.913 V       1907       -58.6       66.1         14.4
=========== ============= ========== =========== ============ ==============

The 20 ps row is the clean-clone CI run of 0d32912. The 20 ps step agrees
with 10 ps within 1.5 ps. At 30 and 40 ps the ring runs
0.2 to 0.35% slow and the settled error moves by 25 ps either way, for 12%
less CPU time (the points fall by a quarter, but each takes more Newton
iterations). The step stays at 20 ps.

A settling run on a digital ring, divider and retimer
-----------------------------------------------------

The specification's two-run substitute was tried as a cost experiment: the
loop deck at tt with the ring, divider and retimer replaced by XSPICE
digital models joined digitally (a ``d_osc`` ring tuned through a 29 MHz
pole at 243 MHz/V about the preset, a ``d_state`` divider at N = 24 and the
retimer's flops and swap mux), so that the analog solver sees only the
reference, ``pha`` and ``phb`` edges. Detectors, sixteen pump units, filter,
bias and the loop logic stayed as they are. 21 reference cycles took 329 CPU s
and 4537 time points, against about 2000 CPU s and 26,000 points on
transistors. The loop locked, but it settled at +90 ps where the
transistor loop settles at -84 ps, so the digital chain is not yet fitted
well enough (edge rates and drive of ``pha`` and ``phb``, the retimer's
latency and path skew) to carry rows lock and model_match. With 80 ps edges
on ``pha`` and ``phb`` instead of 20 ps it settled at +54 ps, and with the
digital outputs driving ``pha`` and ``phb`` through the kit buffers of the
benches (``bench_buf``) at +22 ps, so the edges account for part of the gap
and not all of it. With the ring and divider
digital and the retimer as transistors (1598 CPU s, 30,126 points, the
retimer clocked by the digital ring through a bridge with 40 ps edges) it
settled at -82.6 ps, as the transistor loop does. So the retimer's outputs
take part in the static error, and a settling run needs either the
transistor retimer, which gives back most of the saving, or a digital one
fitted to it in the timing and shape of both outputs. In these runs the
digital retimer's late output stays high 3.3 ns against 2.5 ns for the
early one, while the transistor retimer holds both for 2.56 ns. With ten
transistor cycles started in lock beside it, as the specification asks, the
pair would cost about 1400 CPU s a corner against about 2000, about 30 CPU
minutes less over three corners.

Result
------

CI stays over 240 CPU minutes: about 306 after attempt 2 (the figure of the
next clean-clone run is in the README's CPU table). The remaining lever is
the settling run above, once its chain is fitted to the transistor blocks at
each corner.

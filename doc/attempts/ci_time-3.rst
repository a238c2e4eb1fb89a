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
bias and the loop logic stayed as they are. Every run covers the same 21
reference cycles and is read by the loop bench's readout:

================================================ ======== ======= ===========
Settling run (tt)                                largest  CPU s   settled
                                                 step              error, ps
================================================ ======== ======= ===========
transistor loop (CI)                             20 ps    2179    -83.9
digital ring and divider, transistor retimer     20 ps    1598    -82.6
digital ring, divider and retimer                20 ps    1194    +39.3
the same                                         1 ns     329     +86.5
the same, 80 ps edges on ``pha`` and ``phb``     1 ns     229     +53.7
the same, kit buffers driving ``pha``, ``phb``   1 ns     330     +21.9
================================================ ======== ======= ===========

With the transistor retimer the digital ring and divider settle where the
transistor loop does, so the retimer's outputs take part in the static
error. The digital retimer settles 122 ps away from it at the same step, and
the edge rate and drive of its outputs move that by tens of picoseconds.
A 1 ns step, which gives the sixth of the CPU time, reads the static error
47 ps off by itself. In these runs the digital retimer's late output stays
high 3.3 ns against 2.5 ns for its early one, while the transistor retimer
holds both for 2.56 ns.

So a settling run saves time only with a step well above 20 ps and a
digital retimer fitted to the transistor one in the timing and shape of both
outputs, and neither is shown yet. At a 20 ps step it costs 1194 CPU s, and
with the ten transistor cycles started in lock that the specification asks
beside it the pair would cost about as much as the single transistor loop.

Result
------

CI stays over 240 CPU minutes: 269 in the clean-clone CI run of 600af89,
after attempt 2 (the README's CPU table). Neither lever above lowers it
without moving the loop's figures.

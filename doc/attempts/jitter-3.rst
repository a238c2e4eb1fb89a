Jitter, attempt 3: longer diodes for the ring reference
=======================================================

With the current of attempt 2, the flicker noise of the vbn diode ``xmnr`` and
of its copy ``xmnp`` still came first among the bias sources at 1 MHz. Their
flicker noise current goes as gm^2 / (W L), so a diode twice as long and
twice as wide carries the same current at the same gm with a quarter of the
flicker noise.

Change
------

Starting from attempt 2 with ``xmsub`` at three units of 1.0/2 and ``xmpf``
at three units of 43.4/2 (the second step of tuning margin attempt 1), the
units of ``xmnr`` and ``xmnp`` went from 5.13/1 to 8.45/2. A diode of twice the
length against the 0.3 um starvers carries about a fifth less current at the
same gate voltage at tt and at ss, so the width was trimmed until the
replica stage current at vctrl = 0.9 V matched the old design within 1%.

Result
------

Schematic runs, ``signoff sim signoff/mikal.toml model --corner tt --samples
0`` and ``signoff sim signoff/mikal.toml drift --corner ss``. The ring phase
noise and jitter are estimates from simulated sensitivities and device noise.

=============================== =========== ===========
Figure at tt                    Attempt 2   Attempt 3
=============================== =========== ===========
ring phase noise at 100 kHz     -49.0       -50.2 dBc/Hz
ring phase noise at 1 MHz       -78.2       -80.2 dBc/Hz
ring phase noise at 10 MHz      -103.7      -104.3 dBc/Hz
``jitter_ps``                   21.60       18.11
``jitter_ring_ps``              21.56       18.06
loop bandwidth (min, max)       1.88, 2.02  1.92, 2.02 MHz
=============================== =========== ===========

At ss the drift rose to 8.92% (6.38% with the same ``xmsub`` and ``xmpf`` and
the 1 um diodes), and the tuning margin fell to -5.70% (tuning up 8.97%, down
6.51%). The vbn diode no longer has the length of the supply-sensitivity fix
of the ring reference, and the long diode tracks the short starvers
differently over supply and temperature.

Verdict
-------

Missed and reverted. The jitter is still above 15 ps, and the drift at ss is
well past 7.14%. A longer diode needs its own retune of the supply
compensation, and the remaining bias noise is spread over many devices (the
filter resistor, ``xmsub``, ``xmpf``, the control follower and the
reference), so no single one of them will close the last 3 ps.

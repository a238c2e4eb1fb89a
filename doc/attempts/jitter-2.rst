Jitter, attempt 2: three times the ring reference current
==========================================================

After attempt 1 the model bench put the integrated jitter at 28.65 ps at tt
(100 kHz to 25 MHz, N = 23.25), an estimate from simulated sensitivities and
device noise. The ring's share was 28.6 ps and its free-running phase noise
-75.7 dBc/Hz at 1 MHz. A ``.noise`` run of the bench's ring noise deck with
the contribution of every device (``noise ... 1`` at 1 MHz) showed the
flicker noise of the vbn diode ``xmnr`` first, then its copy ``xmnp`` into the
vbp branch, then ``xmsub``, ``xmpf`` and the control follower.

The same breakdown showed a hole in the estimate. The kit writes the body of
``res_xhigh_po`` as a resistor whose value is an expression of its own
voltage, and ngspice gives such a resistor no noise. We reran the bench's
ring noise deck by hand with its impulse sensitivity. With a plain 740 kOhm
resistor in place of ``xrf`` the filter of attempt 1 became the largest source
(-73.3 dBc/Hz at 1 MHz instead of -75.7), so the filter made the ring noisier
than no filter at all (-74.9). Given to the model's noise case with the loop
parameters of the attempt 3 run, that spectrum gives about 36 ps, against
28.3 ps for the bench's own spectrum.

Change
------

Every device that sets or carries the ring reference current was tripled as
three units of its old size: the fixed-current mirror ``xmpf``, the supply
compensation ``xmsub``, the diodes ``xmnr`` and ``xmpr`` and the copy
``xmnp``. The starvers are unchanged, so the nfet starver is now 4.3 times its
diode instead of 13 and the pfet starver 5.7 times instead of 17. At equal
overdrive, every noise current into the diode grows by three in power while
its gain into the starvers falls by nine.

The control current had to triple as well. Three units of ``xm3`` at
L = 1 um cut the bandwidth from vctrl to the starver current from 53 to
19 MHz (ac run on the bench's replica stage), because ``xm1`` drives the
gates at ``vx`` with 0.3 uA. The mirror is therefore ``xm2`` at 16.8/0.7 and
``xm3`` at 3.05 times that, which gives 50 MHz and puts the starver current
within 1% of the old design at 0.4, 0.9 and 1.4 V at tt and at ss at both
temperatures.

The filter resistor became a 110 kOhm ``res_high_po`` with a 7.2 pF MIM
capacitor. Above the corner the resistor's noise voltage falls as
1/(R C^2), so a large capacitor with a small resistor keeps its noise low.
With the three ``xmpf`` gates beside it, the bias settles to 0.1% 9.5 us
after a supply ramp, against 4.6 us before (a transient of the bias alone
with the ring parked).

Result
------

Schematic runs, ``signoff sim signoff/mikal.toml model --corner tt --samples
0`` and ``signoff sim signoff/mikal.toml drift --corner C``. The ring phase
noise and jitter are estimates as described above.

=============================== =========== ===========
Figure at tt                    Before      After
=============================== =========== ===========
ring phase noise at 100 kHz     -47.8       -49.0 dBc/Hz
ring phase noise at 1 MHz       -75.7       -78.2 dBc/Hz
ring phase noise at 10 MHz      -101.2      -103.7 dBc/Hz
``jitter_ps``                   28.65       21.60
``jitter_ring_ps``              28.6        21.56
loop bandwidth (min, max)       1.84, 1.99  1.88, 2.02 MHz
=============================== =========== ===========

The "before" column counts no noise in the old filter resistor, so the real
gain is larger than the table shows.

=================== ====== ====== ======
Drift bench, after  tt     ss     ff
=================== ====== ====== ======
``drift_pct``       4.53   7.51   4.40
tune_up_min_pct     9.45   8.43   9.90
tune_down_min_pct   7.17   6.10   8.18
tuning_margin_pct   -0.25  -4.69  1.10
=================== ====== ====== ======

Against 4.22, 7.14 and 4.75% of drift and margins of 0.55, -3.90 and
1.34% before. A first sizing with ``xm2`` and ``xm3`` at L = 0.5 um and
a trimmed single-device diode gave 27.37 ps, with the filter at 280 kOhm
and 0.25 pF, and 8.49% of drift at ss. Its vco bench at ss gave 0.481 to
1.294 GHz with 15.4% overlap.

Even with all units identical to the old devices (``xm3`` as three units at
L = 1 um, so the DC currents match the old design exactly), the drift at ss
rose to 7.35% and the margin fell to -4.12%. Since the DC points are the
same, this most likely comes from the bias nodes, now three times stiffer,
taking the starvers' switching kicks differently at each extreme.

Verdict
-------

Missed, and reverted apart from the filter. The jitter is still above
15 ps, and the tuning margin is worse at all three corners, mostly on the
low side. Widening ``xmsub`` to win back the drift is recorded as tuning
margin attempt 1.

The filter alone is kept, with the resistor at 56 kOhm, because it changes
no DC point, so the tuning and drift stay as they were. It settles to 0.1%
4.9 us after a supply ramp on the same transient. On the model bench it
reads 29.35 ps (ring 29.32 ps, -47.4, -75.5 and -101.2 dBc/Hz),
which is worse than 28.65 ps only because its resistor noise is now counted.
Counted the same way, the 740 kOhm filter gave -73.3 dBc/Hz at 1 MHz. The
drift bench at ss gives 7.14% and a margin of -3.90%, and the vco bench at ss
0.480 to 1.285 GHz with 15.0% overlap, the same as before. The transistor
loop (``signoff sim signoff/mikal.toml loop --corner C``) locks with 41.1 ps
of phase error at tt and 31.9 ps at ff, at 7.88 and 8.95 mW.

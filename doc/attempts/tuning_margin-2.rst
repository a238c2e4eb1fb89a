Tuning margin, attempt 2: a larger control mirror
=================================================

Attempt 1 showed that the drift at ss can't be traded against the drift at
ff, so the tuning itself has to grow. Before this attempt the margin was
0.55, -3.90 and 1.34% at tt, ss and ff, and at ss every band tuned 8.0% up
and 6.5% down from vctrl = 0.9 V. The low side ends where the follower's
source ``vs`` reaches 0 V, which happens near vctrl = 0.4 V at -40 C, so the
tuning down is at most the control current's share of the ring current at
0.9 V. This attempt raises that share.

Change
------

The control mirror ``xm3`` went from 24/1 to 38.4/1, 1.6 times ``xm2``, and
the fixed-current mirror ``xmpf`` from 41.2/2 to 38.0/2 to take out about as
much fixed current as the mirror adds at 0.9 V. The follower and its 32 kOhm
resistor are unchanged, so the ring gain per volt grows by 1.6 and the pump
trim has to follow.

The larger ``xm3`` loads ``vx``, which only ``xm1`` at 0.3 uA drives. An ac
run of the vco cell with the ring parked (vctrl = 0.9 V, 1.8 V, 27 C) put the
bandwidth from vctrl to ``vbp`` at 35 MHz at tt and 33 MHz at ss, against
52 and 50 MHz before, and to ``vbn`` at 37 and 35 MHz.

Result
------

Schematic runs, ``signoff sim signoff/mikal.toml drift --corner ss`` and
``signoff sim signoff/mikal.toml vco --corner ss``. Tuning is the smallest
over all bands and the four supply and temperature extremes.

================== ====== =======
Figure at ss       Before Attempt
================== ====== =======
drift_pct          7.14   10.52
tune_up_min_pct    7.96   12.58
tune_down_min_pct  6.52   11.33
half_step_max_pct  2.28   2.29
tuning_margin_pct  -3.90  -2.48
f_low_ghz          0.480  0.452
f_high_ghz         1.285  1.346
overlap_min_pct    15.0   27.2
================== ====== =======

The tuning grew as intended, by 4.6% up and 4.8% down, but the drift grew by
3.4%. At vctrl = 0.9 V the follower's current rises from 9.9 to 13.3 uA
between -40 and 105 C (tt, drift attempt 3), because the Vgs of ``xm1``
falls with temperature while ``xrc`` is flat. The fixed part falls with
temperature on purpose, and a larger control share works against it. The
other corners were not run, because ss already broke the drift limit.

Verdict
-------

Missed and reverted. The margin at ss improved from -3.90 to -2.48%, but the
drift at ss rose to 10.5%, well past 7.14%. A larger control share only
helps if the control current at a fixed vctrl stops rising with temperature.
The transistor loop was not run on this candidate.

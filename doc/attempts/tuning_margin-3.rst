Tuning margin, attempt 3: a larger control mirror on a diffusion resistor
=========================================================================

Attempt 2 gave the ring 1.6 times the control current per volt, which
brought the margin at ss from -3.90 to -2.48%, but the drift at ss rose to
10.5%. The follower's current at a fixed vctrl climbs with temperature,
because the Vgs of ``xm1`` falls while the degeneration resistor ``xrc`` is a
flat ``res_high_po``. This attempt keeps the larger mirror and gives ``xrc``
a positive temperature coefficient.

Change
------

On top of attempt 2 (``xm3`` at 38.4/1, 1.6 times ``xm2``):

- ``xrc`` is an n-diffusion resistor (``res_generic_nd``, 1 um by 267 um,
  about 32 kOhm at 27 C) instead of ``res_high_po``. Its resistance rises by
  about 1.4e-3 per kelvin, so it offsets part of the rise of ``vs`` with
  temperature.
- Step 2 widens ``xmsub`` from 0.8 to 1.1 um and ``xmpf`` from 38.0 to
  41.0 um, which restores the ring current that the wider ``xmsub`` takes.
- Step 3 keeps step 2 but brings ``xm3`` back to 33.6/1, 1.4 times ``xm2``,
  and ``xmpf`` up to 42.1 um for the control current it gives up.

The n-diffusion body adds junction capacitance at ``vs``. An ac run of the
vco cell with the ring parked (vctrl = 0.9 V, 1.8 V, 27 C, tt) put the
bandwidth from vctrl to ``vbn`` at 51 MHz and to ``vbp`` at 49 MHz, against
58 and 52 MHz before attempt 2. With the step 3 mirror it is 56 and 53 MHz
at tt and 53 and 50 MHz at ss.

Result
------

Schematic runs, ``signoff sim signoff/mikal.toml drift --corner C``. Tuning
is the smallest over all bands and the four supply and temperature extremes.

====== ======= ========= ======== == ======== ============ ========
Step   ``xm3`` ``xmsub`` ``xmpf`` C  drift    up, down     margin
====== ======= ========= ======== == ======== ============ ========
before 24      0.8       41.2     tt 4.22     8.94, 7.66   0.55
before 24      0.8       41.2     ss 7.14     7.96, 6.52   -3.90
before 24      0.8       41.2     ff 4.75     9.30, 8.74   1.34
1      38.4    0.8       38.0     ss 9.74     12.98, 13.86 -0.04
1      38.4    0.8       38.0     ff 2.99     13.01, 15.72 7.37
2      38.4    1.1       41.0     tt 5.66     13.41, 15.24 4.85
2      38.4    1.1       41.0     ss 7.74     12.80, 13.60 1.77
2      38.4    1.1       41.0     ff 5.00     12.94, 15.64 5.26
3      33.6    1.1       42.1     tt 4.67     12.23, 13.11 4.64
3      33.6    1.1       42.1     ss 6.78     11.65, 11.64 1.58
3      33.6    1.1       42.1     ff 5.96     11.82, 13.72 3.20
====== ======= ========= ======== == ======== ============ ========

The drift at ss is the lightest band (band 1) and the drift at tt and ff the
heaviest (band 31). A wider ``xmsub`` lowers the first and raises the
second, as in attempt 1, so the three drift limits can't all be met by
``xmsub`` alone. Between steps 1 and 2 the drift at ss falls by 2.0% while
the drift at ff rises by 2.0%. Step 3 gives back part of the control share,
which step 2 had in excess at ss. The drift falls at tt and at ss but rises
at ff, so at ff the larger control share was holding the heaviest band back.
Step 3 covers 0.467 to 1.357 GHz at ss with at least 24.6% overlap
(``signoff sim signoff/mikal.toml vco --corner ss``). Its tt and ff range
and its model figures were not run.

Step 2 at every corner, with ``signoff sim signoff/mikal.toml vco --corner
C`` for the range:

================== ====== ====== ======
Figure             tt     ss     ff
================== ====== ====== ======
drift_pct          5.66   7.74   5.00
tune_up_min_pct    13.41  12.80  12.94
tune_down_min_pct  15.24  13.60  15.64
half_step_max_pct  1.90   2.28   1.68
tuning_margin_pct  4.85   1.77   5.26
f_low_ghz          0.568  0.457  0.678
f_high_ghz         1.724  1.377  2.124
overlap_min_pct    36.5   28.9   47.5
================== ====== ====== ======

Step 2 in the model bench, ``signoff sim signoff/mikal.toml model --corner
tt --samples 0``. The pump trim followed the higher gain (trim code 16), and
the jitter is an estimate from simulated sensitivities and device noise.

================== ========= ========
Figure at tt       Before    Step 2
================== ========= ========
``jitter_ps``      29.35     28.30
``kv_mhz_per_v``   not rerun 417
``bw_min_mhz``     not rerun 1.89
``bw_max_mhz``     2.02      1.98
``pm_min_deg``     not rerun 63.3
================== ========= ========

Verdict
-------

Missed and not taken into the project. The larger control mirror on a
diffusion resistor closes the tuning margin at every corner with room to
spare (step 3 gives 4.64, 1.58 and 3.20% at tt, ss and ff), and the jitter
estimate at tt is no worse. The drift limits are not all met by either step.
Step 2 passes 5% at tt and ff and 7.14% at ss by up to 0.66%, and step 3
meets tt and ss but drifts 5.96% at ff. The light band at ss and the heavy
band at ff respond in opposite directions to ``xmsub`` and, less strongly,
to the control share, so a further step needs a third knob between them,
for example the resistor's length against ``xm3``, which sets how the control
current moves with temperature.

Step 3 is the candidate. The transistor loop was not run on it or on step 2.
Note that ``res_generic_nd`` is new to the vco cell and needs its own layout
device.

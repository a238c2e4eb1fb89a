Drift attempt 3: less range, weaker follower bias and a higher buffer threshold
================================================================================

Change
------

Starting from attempt 2, the band bank is 1.2 times its first size and the
fixed MIM load 18 fF a node, which trims the range and the largest step. The
supply-compensation nfet is 0.8 um wide, the follower bias is halved to
0.3 uA so that the follower keeps tracking near vctrl = 0.4 V, and the first
output inverter has a 3 um pfet, which moves its threshold above mid-rail.

Reason
------

Attempt 2 left the tuning margin short on the low side and the duty cycle at
ff above 55%, and its range was wider than the corners need.

At tt, 1.8 V and vctrl = 0.9 V the ring's currents now change as follows
(schematic, direct run with the sign-off models):

============================ ======= ======= =======
Current, uA                  -40 C   27 C    105 C
============================ ======= ======= =======
fixed part (Vgs/R, x5.15)    102.6   91.0    77.3
control follower             9.9     11.6    13.3
supply compensation (taken)  20.3    17.8    16.0
total into the reference     92.2    84.8    74.6
============================ ======= ======= =======

From 1.71 to 1.89 V the compensation takes 7.7 uA more at -40 C and 4.6 uA
more at 105 C, while the fixed part moves by under 1.5%. The old bias gave a
total that rose by 60% over the same temperatures.

Results
-------

Schematic, ``signoff sim signoff/mikal.toml drift --corner C`` and
``signoff sim signoff/mikal.toml vco --corner C``.

================== ====== ====== ======
Figure             tt     ss     ff
================== ====== ====== ======
drift_pct          4.22   7.14   4.75
tune_up_min_pct    8.94   7.96   9.30
tune_down_min_pct  7.66   6.52   8.74
half_step_max_pct  1.90   2.28   1.65
tuning_margin_pct  0.55   -3.90  1.34
f_low_ghz          0.616  0.480  0.778
f_high_ghz         1.602  1.285  1.988
overlap_min_pct    17.5   15.0   21.1
kv_min_mhz_v       149    105    220
kv_max_mhz_v       290    211    414
kv at 1.2 GHz      249    210    299
duty_min_pct       48.6   47.8   50.0
duty_max_pct       50.4   49.3   52.1
power_mw           2.16   1.78   2.59
================== ====== ====== ======

The range at the crossings, ``signoff sim bench/crossings.toml vco --corner
NAME`` (ss_cold and ff_hot_low were run as ``signoff sim signoff/mikal.toml
vco --corner ss --at temp=-40`` and ``--corner ff --at temp=105 --at
vdd=1.71``, which are the same points):

================== ======== =========== ========== ===========
Figure             ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
================== ======== =========== ========== ===========
f_low_ghz          0.479    0.776       0.770      0.402
f_high_ghz         1.234    1.894       1.628      1.314
overlap_min_pct    10.6     18.1        8.6        28.2
================== ======== =========== ========== ===========

Verdict
-------

Drift and the tuning margin hold at tt and ff. At ss the lightest bands still
drift by 7.1% (band 1 runs 1.184 GHz at 1.71 V and -40 C and 1.269 GHz at
1.89 V and 105 C), because the ring's own supply sensitivity is largest at ss
while the compensating nfet is weakest there. The range holds at all three
corners and the four crossings, so this design is kept. Note that the MIM
bank and the res_high_po reference move the ring with the resistor and
capacitor corners, so the crossings with both low or both high leave the
least range margin (0.770 GHz at ss_rc_low, 1.314 GHz at ff_rc_high).

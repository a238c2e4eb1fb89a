Drift attempt 2: retuned on the sign-off models
===============================================

Change
------

The same circuit as attempt 1, sized again with the combined models that
signoff runs. The reference device is lvt at 35 um (deeper in weak inversion,
so its current falls faster with temperature), the control resistor is
32 kOhm (about 30 uA/V instead of 40 uA/V), the supply-compensation nfet is
0.75 um wide, and the fixed MIM load is 15 fF with the bank 1.35 times larger,
so band 0 still reaches 1.2 GHz at ss and -40 C.

Reason
------

With the combined models the first sizes left band 16 at tt about 7% faster at
105 C than at -40 C, and the control gain reached 505 MHz/V at ff. Direct runs
of bands 0, 16 and 31 at the three corners with the sign-off models set the
new values.

Results
-------

Schematic, ``signoff sim signoff/mikal.toml drift --corner C`` and
``signoff sim signoff/mikal.toml vco --corner C``.

================== ====== ====== ======
Figure             tt     ss     ff
================== ====== ====== ======
drift_pct          4.77   7.74   4.89
tune_up_min_pct    9.00   8.03   9.33
tune_down_min_pct  7.02   5.99   8.00
half_step_max_pct  2.25   2.63   1.95
tuning_margin_pct  -1.01  -5.38  0.17
f_low_ghz          0.583  0.452  0.744
f_high_ghz         1.656  1.331  2.055
overlap_min_pct    16.5   14.4   19.2
kv_min_mhz_v       141    101    208
kv_max_mhz_v       300    219    423
duty_max_pct       54.9   53.9   56.8
power_mw           2.15   1.78   2.58
================== ====== ====== ======

Verdict
-------

Drift holds at tt and ff but not at ss, where the light bands still speed up
by 5.4% from 1.71 to 1.89 V when cold. The compensating nfet is weakest at ss,
where the ring needs it most. The tuning margin misses at tt and ss, mostly
on the low side, because the follower compresses near vctrl = 0.4 V. The duty
cycle at ff is still above 55%.

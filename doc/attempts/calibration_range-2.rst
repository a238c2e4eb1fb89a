Calibration range, attempt 2: trim an end band at its lock point
================================================================

Change
------

The screen of attempt 1 stays. A target that its 128-cycle tap count finds
inside the tap gets the usual trim, because the loop then locks between the
taps, where the secant holds. A target beyond the tap gets its own trim. The
divider runs at N and the end band is counted for 1024 cycles on the 0.7 V
tap, at Vr and on the 1.1 V tap, so a locked loop would count exactly 1024.
The sequencer then walks out from Vr in sixteenths of a tap step. Each step
takes the secant to the near tap off the remaining count and moves the gain
along the parabola through the three counts. When the remaining count reaches
zero, the gain there (as a 2048-cycle count over 0.4 V) becomes dcount and sets
the trim code as usual. A walk past 2.25 steps, 0.45 V from Vr, ends in
CAL_FAIL on the end band. The three counts take 64 us against 84 us for the
usual trim, which keeps the cold start inside the bench's 125 us.

We first walked the parabola itself to find the lock point. On the fitted ff
table that put N = 16 at 35 of the 36 allowed sixteenths (0.485 V against the
0.542 V where the model locks), so its reach was nearly refused, and the gain
read 10% low there (dcount 148, bandwidth 2.356 MHz). The table's band 31 is
not a parabola between its points, and one edge of rounding in the curvature
count moves the lock point by a few sixteenths of a step out there. The
secant to the near tap is exact at the tap and at Vr, so it places the lock
point better, and the parabola is kept for the gain alone.

Results
-------

Schematic, ``signoff sim signoff/mikal.toml model --corner C --samples 0``
with the ring of this working copy. Each run also runs its corner at 105 °C
(ss is at 105 °C already).

================= ====== ====== ====== ====== ======
Figure            tt     tt     ss     ff     ff
                  27 °C  105 °C 105 °C -40 °C 105 °C
================= ====== ====== ====== ====== ======
unlocked_targets  0      0      0      0      0
bw_min_mhz        1.842  1.923  1.907  1.922  1.937
bw_max_mhz        1.992  1.992  2.024  2.251  2.053
pm_min_deg        63.0   63.0   61.3   63.9   63.5
CPU seconds       139    129    129    169    126
================= ====== ====== ====== ====== ======

The end-band targets, from the model on the fitted tables (the same figures
as the runs above):

====== ====== ==== ==== ======= ========= ======== =========
Corner N      Band Trim Vctrl V Kv MHz/V  fc MHz   Lock us
====== ====== ==== ==== ======= ========= ======== =========
ss     23.9   0    14   0.959   209.5     1.943    114.6
ss     24     0    14   0.983   208.2     1.924    114.6
ff     16     31   11   0.542   164.9     2.114    96.2
ff     17.5   31   6    0.920   256.8     2.251    114.6
====== ====== ==== ==== ======= ========= ======== =========

The logic bench (``signoff sim signoff/mikal.toml logic``) gives failures 0
with 21 listed misses, all of them the model's static phase error on the
fitted tables or older misses on the hand-made ones. Its no_band targets end
in CAL_FAIL after 28.6 us on every table, at the screen. On the fitted ff
table with every slope scaled to 118 and 69 MHz/V at 1.2 GHz, band 31 no
longer reaches N = 16 and calibration ends in CAL_FAIL on band 31, as the
bench expects. With 273 and 347 MHz/V it locks at 0.50 and 0.60 V with
1.95 and 2.31 MHz. ``make rtl-test`` passes, with directed cases for band 0
inside its tap, band 31 beyond its tap and band 0 needing 1.41 V, which the
screen passes and the walk refuses. Yosys (``read_slang``, ``proc``) finds
no latch in ``mikal_top``.

Verdict
-------

Kept. Every target of the sweep locks at all three corners and the bandwidth
and phase margin stay inside the specification's limits. The gain read at the
lock point is good to about 5% per edge of rounding in the curvature count at
N = 16 and ff, where the bandwidth came out 2.114 MHz against 1.92 to
2.25 MHz for the ff targets trimmed on the secant. Note that the ladder's taps
follow the supply, so the reach of 0.45 V past Vr ends at 1.28 V at ss on the
high side and at 0.47 V at ff on the low side.

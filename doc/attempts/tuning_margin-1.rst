Tuning margin, attempt 1: stronger supply compensation with the tripled bias
============================================================================

The tuning margin row needs each band to tune at least half a band step plus
the drift plus 1% both ways from vctrl = 0.9 V. Before this attempt the margin
was 0.55, -3.90 and 1.34% at tt, ss and ff. At ss every band tuned 6.5% down
and 8.0% up against 2.3% + 7.1% + 1%, and the low side stopped near
vctrl = 0.4 V, where the control follower's source ``vs`` reaches 0 V at
-40 C. This attempt aims at both rows, jitter and tuning margin, and is the
same circuit as jitter attempt 2 with a wider ``xmsub``. Less drift at ss
lowers the tuning the ring needs.

Change
------

On top of jitter attempt 2 (three units of every bias device, ``xm2`` and
``xm3`` at L = 0.7 um), each of the three ``xmsub`` units was widened from
0.8 um, and ``xmpf`` was widened with it where the ring had lost speed.

Result
------

Schematic runs, ``signoff sim signoff/mikal.toml drift --corner C``. Tuning is
the smallest over all bands and the four supply and temperature extremes.

======= ========= ========= ===== ======= ========= ============
Step    ``xmsub`` ``xmpf``  C     drift   up, down  margin
======= ========= ========= ===== ======= ========= ============
before  0.8 x1    41.2 x1   ss    7.14    7.96 6.52 -3.90
attempt 0.8 x3    41.2 x3   ss    7.51    8.43 6.10 -4.69
2       0.9 x3    41.2 x3   ss    6.55    8.79 6.35 -3.50
3       0.9 x3    42.3 x3   ss    6.81    8.33 6.03 -4.07
4       1.0 x3    43.4 x3   ss    6.38    8.27 5.99 -3.68
5       1.1 x3    44.5 x3   ss    5.50    8.15 5.90 -2.90
5       1.1 x3    44.5 x3   tt    4.32    9.22 7.00 -0.25
5       1.1 x3    44.5 x3   ff    6.63    9.72 8.01 -1.28
6       0.95 x3   42.9 x3   ss    6.52    8.27 5.98 -3.83
6       0.95 x3   42.9 x3   ff    5.26    9.77 8.11 0.17
======= ========= ========= ===== ======= ========= ============

The row "attempt" is jitter attempt 2 itself, which gave 4.53 and 4.40% of
drift and margins of -0.25 and 1.10% at tt and ff. Step 2 kept the old
``xmpf`` and left the ring 2.8% slow (replica stage current at tt), so its
better margin comes partly from a larger share of control current.

Verdict
-------

Missed and reverted. A stronger ``xmsub`` brings the drift at ss down, but
the heaviest band at ff drifts the other way and passes 5% before the margin
at ss comes back to -3.90%. The low side falls short at every corner, and a
wider ``xmpf`` makes it worse, because it lowers the control current's
share of the ring current. The tuning itself has to grow, which means more
control current per volt than about 30 uA/V at the same ring current. That
raises the oscillator gain and with it the loop bandwidth, so it needs a
matching pump trim.

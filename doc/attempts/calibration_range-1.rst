Calibration range, attempt 1: keep the end band when the ring reaches the target
================================================================================

Change
------

After the nearest-band step, a target beyond band 0 or band 31 at Vr no
longer stops the search. The sequencer counts the end band for 128 cycles on
the tap on the target's side and carries the line through the Vr and tap
counts to 0.45 V past Vr. A target that this line misses by more than four
counts ends in CAL_FAIL at once. Any other goes on to the usual trim at the
0.7 and 1.1 V taps, and the trim's two 2048-cycle counts decide again on the
same line, now through both taps. The logic bench's no_band case keeps its
60 us budget, with its targets moved 10% beyond the end band at 1.4 V or
0.4 V rather than 10% beyond it at Vr.

Reason
------

At ss the fastest band runs at 1.172 GHz at Vr (0.854 V) and at ff the
slowest runs at 0.882 GHz at Vr (0.944 V), so the search found no band for
N = 23.9 and 24 at ss or for N below about 17.6 at ff. Both are reached well
inside 0.4 to 1.4 V: band 0 at ss runs 1.2 GHz at 0.98 V, and band 31 at ff
runs 0.8 GHz at 0.54 V.

Results
-------

From the model on the fitted tables, which the model bench's decks wrote on
the schematic, by ``build/model/mikal_model --params
tests/cases/model/fitted_C.txt bandwidth`` for each corner C.

===================== ============= ============= =============
Figure                tt            ss            ff
===================== ============= ============= =============
unlocked_targets      0             0             0
bw_min_mhz            1.842         1.907         1.457
bw_max_mhz            1.992         2.024         2.251
pm_min_deg            63.0          61.3          63.1
===================== ============= ============= =============

At ff, N = 16 locks on band 31 at vctrl 0.542 V, where the ring's gain is
165 MHz/V against 221 MHz/V on the 0.7 to 1.1 V secant that the trim counts.
The trim therefore sets the pump about a quarter too low, and the bandwidth
there is 1.457 MHz. The old no_band targets, 10% beyond the end band at Vr,
no longer served. At ff the ring reached N = 16 on band 31 and locked, and
the N = 24 one at ff and the N = 16 one at ss passed the screen and ended in
CAL_FAIL only after the trim, at 114.6 us.

Verdict
-------

Not kept. Every target locks, but the bandwidth at ff, N = 16 misses the
specification's 1.6 MHz. The trim must take the ring's gain where the loop
will lock when that is far outside the taps, which attempt 2 does.

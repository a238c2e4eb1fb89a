Model match, attempt 2: the pump's charge gain from the model bench
===================================================================

Change
------

The first pump deck of the model bench (``pump_a``) goes on after its
zero-offset pair with a pair whose reference leads ``pha`` by 200 ps and one
whose reference lags it by 200 ps, each read over 10 ns. The charge between
the two over 400 ps times the DC current of the eight units is written as
the new parameter ``pump_charge_gain``. The model multiplies the pump current
by it, in the event-driven loop and in the open loop of the bandwidth case.

Reason
------

Attempt 1 left the model recovering about twice as fast as the transistors,
and the dac bench reads the charge per unit of edge offset as only 0.69 (tt)
to 0.84 (ff) of the DC current. Scaling the model's unit currents by hand
shows how much that matters. With 0.7 of the DC current the match on the
last CI's transistor runs reads 7.9, 8.5 and 15.6% at tt, ss and ff, so the
transistor loop acts as if its gain were about 0.7 of the model's.

Results
-------

The gain and the model rows come from ``signoff sim signoff/mikal.toml model
--corner tt,ss,ff --samples 0 -j 2`` (schematic decks, then the model). The
match is the model with those parameters on the phase steps of the last CI's
transistor loop runs, ``build/model/mikal_model --params P --out O --band B
--trim T --compare pumped.txt match``.

=============================== ============ ============ ============
Figure                          tt           ss           ff
=============================== ============ ============ ============
``pump_charge_gain``            0.987        1.021        1.019
``pump_offset_charge`` (fC)     -12.8        -10.0        -11.2
``step_err_pct``, attempt 1     24.5         22.8         27.4
``step_err_pct``                23.9         24.0         28.1
``bw_min_mhz``, ``bw_max_mhz``  1.82, 1.97   1.94, 2.06   1.96, 2.23
``pm_min_deg``                  63.1         61.0         64.3
``spur_gain_db``                40.2         38.2         43.5
=============================== ============ ============ ============

Into an ammeter the pump delivers the charge that its DC current predicts,
as the pump block sweep read (0.97), so the model hardly moves. The rest of
the small-signal loop agrees with the transistors as well. At tt the loop
bench's own trim deck reads 6.634 uA a unit at code 11 and 11.62 kOhm at
2 MHz, where the model has 6.633 uA and 11.61 kOhm. A ring run with a 20 mV
step on Vctrl reads 251 MHz/V within 10 ns of the step, against 249 MHz/V
from the loop bench's tune.

Two things in the transistor run do not fit a clean phase step, though.
Fitting the tt run's Vctrl waveform with the filter's impulse response gives
0.73 of the DC current as the charge per unit of phase error (0.80 at ss,
0.76 at ff), weakly determined. The same fit also reads the offset charge
as -2.6, +2.0 and -3.7 fC a cycle, a quarter of the deck's, which is why the
model settles 64 to 93 ps early while the transistors settle near zero at tt.
The match takes each response about its own settled error, so that offset
does not enter ``step_err_pct``. Next, the per-cycle change of the phase
error against the integral of Vctrl reads a ring gain of only 205, 155 and
289 MHz/V, because the ring keeps speeding up through the whole run. At ss
Vctrl falls from 0.991 V to 0.965 V and is still falling at the end.

Verdict
-------

Missed at every corner. The pump is not the cause. The next attempt looks at
the ring's speed-up in the transistor run, which stretches its response, and
at the pump's charge into the real summing node.

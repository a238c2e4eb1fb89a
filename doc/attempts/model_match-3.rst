Model match, attempt 3: a transistor step from a settled ring
=============================================================

Change
------

The same change as attempt 1 of row ``lock``. The loop bench starts the off
switch nodes of the band bank on ring node ``b`` at the top of a settled
bank's swing, in its tune deck and in the loop, so the ring no longer speeds
up during the run and the preset Vctrl is the one a settled ring needs. The
model and its parameters are those of attempt 2.

Reason
------

Attempt 2 found the model's small-signal loop in agreement with the
transistor blocks, while the transistor run was not a clean phase step. Its
ring kept speeding up by a few tenths of a percent, so each run also carried
a frequency ramp, which the model does not have and which shifts the mean of
the last ten cycles that both responses are taken about.

Results
-------

Schematic transistor loop and the model fitted at the same corner, from
``signoff sim signoff/mikal.toml loop --corner C`` (one working copy a
corner).

================================== ========= ========= =========
Figure                             tt        ss        ff
================================== ========= ========= =========
``step_err_pct``                   29.3      30.8      31.9
``step_err_pct``, attempt 2        23.9      24.0      28.1
pump charge gain into the filter   0.646     0.655     0.669
``step_err_pct`` with that gain    16.0      17.9      22.0
================================== ========= ========= =========

With the ring settled the transistor step is a clean one, and it shows the
loop's gain plainly. The ss response falls from 275 ps without crossing zero,
while the model undershoots by 29 ps. Fitting the Vctrl waveform of the ss
run with the filter's impulse response again reads 0.73 of the DC current
as the charge per unit of phase error, now with the ring gain from the same
run at 217 MHz/V (211 from the tune).

A deck like ``pump_a``, but with all sixteen units into the real
``loop_filter`` (its summing node through an ammeter, DC feedback through a
1 kH inductor, units' dump on the filter's follower) reads the charge gain of
the 200 ps pairs as 0.646, 0.655 and 0.669 at tt, ss and ff, against 0.99
to 1.02 into ammeters at mid-supply. With the dump on an ideal mid-supply source it
still reads 0.655 at ss, so the follower is not the cause. The row with that
gain is the model with ``pump_charge_gain`` set by hand to the deck's value
(``mikal_model ... match`` on the run's ``pumped.txt``), not yet the model
bench, whose pump decks still use ammeters.

Verdict
-------

Missed. The clean transistor step makes it worse, because the model's pump
gain is still the one into ammeters. The pump delivers only about two thirds
of its DC charge into the loop filter, and with that gain the model comes
within 20% at tt and ss and to 22.0% at ff. The next step is to read ``pump_charge_gain`` in the model
bench with the units on the real filter, and to find out where the third of
the charge goes, which is a question for the pump and the filter.

Model match, attempt 1: the model on the transistor loop's own step
==================================================================

The loop bench's transistor run starts from preset codes and Vctrl with the
reference 300 ps ahead, which is a phase step from lock. The model, fitted by
the model bench's decks at the same corner, is locked on the same band and
trim and given the same step, and each response is taken about its own
settled error.

Result
------

At tt (band 6, trim 11, a step of 294 ps, on the tt loop run's waveforms) the
largest difference is 24.5% of the step, against the specification's 20%.

===== ================ ==========
Cycle Transistors, ps  Model, ps
===== ================ ==========
0     294              294
4     145              77
8     46               -14
12    -3               -34
20    -29              -30
40    2                -11
===== ================ ==========

Verdict: missed. The model recovers about twice as fast in the first 100 ns.
Its pump gain is the DC current of the units, while the dac bench reads the
charge per unit of edge offset as only 0.69 (tt) to 0.84 (ff) of that
current, and the pump sweep read 0.97. The next attempt measures the pump's
charge against edge offset in the model bench and gives the model that gain.

Jitter, attempt 1: filter on the ring's fixed-current mirror
============================================================

The model bench put the integrated jitter at 32.4 ps at tt (100 kHz to
25 MHz, N = 23.25), an estimate from simulated sensitivities and device noise.
The ring's share was 32.4 ps and every other source was under 1 ps. The ring's
free-running phase noise was estimated at -74.9 dBc/Hz at 1 MHz, against
-92 in the budget, and noise on the starver bias nodes, common to all six
starvers, set it.

Change
------

The gate of the mirror that copies the fixed reference current into the
starver diode now goes through a 740 kOhm res_xhigh_po and a 0.25 pF MIM
capacitor (a corner near 300 kHz). The control current from vctrl enters
after the filter, so the tuning path keeps its 42 MHz bandwidth.

Result
------

Runs on the schematic: ``signoff sim signoff/mikal.toml model --corner tt
--samples 0`` and the vco and drift benches at tt, ss and ff.

============================== ========= =========
Figure at tt                   Before    After
============================== ========= =========
ring phase noise at 100 kHz    -47.8     -47.8 dBc/Hz
ring phase noise at 1 MHz      -74.9     -75.7 dBc/Hz
ring phase noise at 10 MHz     -99.1     -101.2 dBc/Hz
jitter_ps                      32.4      28.65
============================== ========= =========

The tuning moved by at most 0.07% at any band and corner, the drift figures
are unchanged (4.22, 7.14 and 4.75% at tt, ss and ff), and the ring's bias
now settles to 0.1% within 4.8 us of a supply ramp (1.0 us before).

Verdict: missed. The remaining bias noise comes from the vbn diode and its
copy into the vbp branch (flicker first, thermal second), which a filter
cannot reach without slowing the control path. A longer diode gave an
estimated -80.8 dBc/Hz but moved the tuning by 1.4% and cut the control
bandwidth to 34 MHz. Even without flicker noise, the thermal noise of the
diodes and mirrors alone comes to about -84.5 dBc/Hz, so reaching the budget
needs a lower starver-to-diode ratio (more bias current) or a new vbp
generation, followed by a band retune.

Note added with attempt 2: the kit models the body of ``res_xhigh_po`` as a
behavioural resistor, which ngspice gives no noise, so this filter's own
noise was not counted above. Counted with a plain 740 kOhm resistor, the ring
with this filter reads -73.3 dBc/Hz at 1 MHz (about 36 ps), worse than
without it. The figures above are right for the model as it then was.

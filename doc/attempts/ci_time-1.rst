CI time, attempt 1: fewer loop cycles, shared parameters and idle 105 °C runs
=============================================================================

The clean-clone CI run of 1991981 took 448 CPU minutes. Most of it was the
transistor loop at three corners (about 70 CPU minutes a corner, 31 reference
cycles and the model's parameter decks run again for its match), the dac
bench, and 21 runs of the model bench.

Changes
-------

- The loop bench runs 21 reference cycles instead of 31 and judges the last
  10. The model's match needs 20 pumped cycles.
- The loop bench takes the model's parameters from the model bench's run at
  the same corner in the same sign-off run, when that run has finished on the
  same netlist and header, instead of running the parameter decks again.
- The model bench's 105 °C runs, which serve only row relock, run no decks
  until the standby case exists.
- The model bench's pump deck runs with ``trtol=1`` and steps of up to 250 ps
  between the pulses (44% fewer points, gain within 0.3%).
- The model bench's decks run one after the other, since sign-off counts
  each run as one core.

Result
------

Clean-clone CI run of 5fdfdd7 (schematic): 356 CPU minutes (``times`` at the
end of ``.ci/run``), 83 minutes on eight cores. A second run on 0d32912 took
351 CPU minutes. The loop bench fell to 38 to 51 CPU minutes a corner. Still
over 240.

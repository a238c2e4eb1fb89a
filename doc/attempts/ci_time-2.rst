CI time, attempt 2: the model bench's corner decks run once a corner
====================================================================

In the clean-clone CI run of 5fdfdd7 the fifteen mismatch samples of the
model bench took 4293 CPU s (72 minutes), each about as much as the nominal
run at its corner, because every sample ran the ring tuning, tuning pole,
pump, trim and filter decks again. Row frac_spur_gain counts only the
mismatch of the sixteen pump units and of the two retimed paths, which the
``units`` and ``divider`` decks carry.

Change
------

The ring tuning, pole, pump, trim and filter decks run on the corner's header
with the mismatch switch at 0, once a corner in a sign-off run. The first
model run at a corner to take a lock file beside its folder runs them and
publishes their logs with its netlist, header (less the seed) and included
files; the others wait on the lock and take the logs when all of that
matches, or else run the decks themselves. Every run still runs its own
``units`` and ``divider`` decks, so each sample keeps its own unit and path
mismatch.

Result
------

``signoff sim signoff/mikal.toml model --corner tt --samples 2`` on 0c50f07
(schematic): the nominal run took 265 CPU s and ran the corner decks, each
sample 75 to 76 CPU s against 280 to 340 before. A sample's figures are the
same whether it ran the corner decks itself or took them: sample 2 read
38.19 dB in a first run, where it ran them because the comparison still
counted the nominal header's seed line, and 38.19 dB again when it took them
from the nominal run.
In the clean-clone CI run of 600af89 the model bench took 34 CPU minutes
against 87, and the whole run 269 CPU minutes (``times``), still over 240.

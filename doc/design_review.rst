Design review
=============

The plan was read against the specification by reviewers who had no part in
it, and again after the first blocks had been run at tt, ss and ff. Each line
below is a fault they could show with a concrete case. The last column names
the row, bench or run that now covers it, or says that the part is not built
yet. Open parts stand in ``signoff/pending``.

Plan
----

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
1    ss with trim at 2.4 MHz: R3C3, a slow op-amp     misses row 6  R1 12 kOhm, C1 40 pF, C2 1.2 pF, R3 1 kOhm,    rows phase_margin and filter_margin (model
     and 3 ns of delay leave 46 degrees of margin                   C3 4 pF, op-amp of 100 MHz loaded              bench: 61.3 to 64.3 degrees over the bandwidth
                                                                                                                   sweep at tt, ss and ff)
2    N = 16.4: the search keeps a band that needs     blocks lock   count the neighbour codes and keep the         row logic_bench (logic_bands and logic_no_band
     1.55 V, and nothing times out                                  nearest; 2000-cycle timeout, one retry,        on each table); the ff table keeps one near
                                                                    CAL_FAIL                                       tie, a listed miss
3    4-bit binary bank: the fastest step exceeds      misses row 1  5-bit bank, largest step 6.3%                  rows ``range_low``, ``range_high``,
     one band's span                                                                                               ``band_overlap``; ``vco`` prints every pair
4    ss, N = 24, Kv 80 MHz/V needs more than the      misses row 6  trim 3.5 to 21 uA in steps under 6%,           row logic_bench (logic_trim at 118, 273 and
     trim top; 512-cycle counts too coarse                          2048-cycle counts                              347 MHz/V, and CAL_FAIL at 69); rows
                                                                                                                   bandwidth_low and bandwidth_high (model bench)
5    swap changes while the late pulse is high, so    blocks lock   loop logic clocked on the falling edge of      rows ``retimer_edges`` and ``loop_clock``
     detector A sees a second edge                                  (pha OR phb)                                   (bench ``dac`` at every corner), and the logic
                                                                                                                   testbench with swap toggled
6    lock at 1.25 to 1.4 V, where the local gain is   misses row 6  degenerated V-to-I and nearest-band search     rows bandwidth_low, bandwidth_high and
     up to twice the trimmed secant                                                                                phase_margin (model bench at the settled vctrl
                                                                                                                   of each target)
7    loop and model runs exceed the CI time           CI time       2.5 us loop from near lock, short model decks  the loop bench prints its CPU time; the model
                                                                                                                   bench takes about 2.5 CPU minutes a run; CI
                                                                                                                   time is on the pending list
8    hold at ff and 105 C: leakage through the        relock        T-switches with their middle at Vr on both     switches built in ``loop_filter``; the hold
     reset switch droops the held filter                            summing-node switches                          bench is not built yet
9    exit from standby raises a false loss-of-lock,   wrong status  mask loss-of-lock to the first lock; reset     row logic_bench (logic_standby reads the
     and a parked TSPC stage loses its state                        the divider in standby                         sticky bit after exit); the model's relock
                                                                                                                   case is not built yet
==== ================================================ ============= ============================================== ==============================================

First blocks
------------

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
10   ring frequency rises steeply with temperature,   misses row 1  ring current flat over supply and temperature, rows drift and tuning_margin (met at tt and
     so the crossings miss the range                                wider band bank                                ff, open at ss); the ring covers the range at
                                                                                                                   all four crossings (doc/blocks.rst)
11   block benches too long for 21 model runs         CI time       the model measures with short decks of its own the model bench's own decks, 102 to 139 CPU
                                                                                                                   seconds a run
12   no transistor run exercises the DAC              cancellation  transistor run at N = 23.25, DAC on and off    rows dac_cancel and dac_charge (bench dac at
                                                      unproven                                                     every corner): a reversed select reads 10.7
                                                                                                                   units against 0.4
13   the retimer holds the edge up to four ring       1 to 2        the model takes each band's measured delay     row phase_margin: the model counts the
     periods                                          degrees                                                      measured divider delay and retimer latency
==== ================================================ ============= ============================================== ==============================================

Changed plan
------------

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
14   calibrate hot at 1.71 V, cool to -40 C at        lock lost     drift at most 5% between any two points;       rows drift and tuning_margin; logic_drift in
     1.89 V: the ss ring has only 4.9% of tuning                    tuning covers half a step, drift and 1%        the logic bench with the re-search after a
                                                                                                                   lasting loss of lock (the ss table is a listed
                                                                                                                   miss)
15   no bench runs the transistor divider with the    late modulus  the ten-cycle run has the transistor divider   row divider_pattern (bench dac at every
     modulator at a fractional N                      passes        and the logic                                  corner)
16   CI no longer fits in 30 minutes                  CI time       every CI bench under 5 CPU minutes a corner    the README's CPU table; the loop and the dac
                                                                    but the loop                                   bench are still longer, which the pending list
                                                                                                                   records
17   standby exit starts 4.5 to 6.2 ns late           relock        shorten the first cycle after exit by the      the logic shortens the first cycle after exit
                                                                    measured latency                               by LAT ring periods; the transistor exit run
                                                                                                                   is not built yet
==== ================================================ ============= ============================================== ==============================================

Second review of the plan
-------------------------

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
18   cold start at 1.89 V, then 1.71 V and heating:   lock lost     as 10 and 14                                   row drift; logic_drift ramps the ring by 5%
     Vctrl runs out on a fixed band                                                                                and by the measured drift after calibration
19   the dumped pump current lifts an unbuffered Vr   bandwidth     dump into the filter's own Vr follower, never  filter_ac prints the follower's impedance
     ladder and raises the bandwidth                  +45%          the ladder                                     (zdump_2m_ohm); the model bench measures the
                                                                                                                   filter at each corner
20   a reversed select passes every transistor row    cancellation  transistor run at N = 23.25, DAC on and off    rows dac_cancel and dac_charge
     at N = 24                                        unproven
21   a DIV write while locked or in standby keeps     lock lost     an accepted change of N clears lock and reruns row logic_bench (logic_div_change, while
     the old band                                                   band search and trim                           running and in standby)
22   the drawn retimer has no DRC or LVS in a         layout        a configuration of kind analog for it          signoff/retimer.toml: DRC, LVS and row
     configuration of kind models                     faults pass                                                  ``hold_changes`` on the extracted retimer;
                                                                                                                   fault retimer_clock_via (LVS)
==== ================================================ ============= ============================================== ==============================================

Model and block runs
--------------------

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
23   ff, N = 16: at 0.9 V the slowest band runs above misses a      end-band screen at the Vr tap on the target's  row ``calibration_range`` (model bench) and
     0.8 GHz, and at ss the fastest band runs below   range end     side, and beyond that tap a trim from the      the logic bench's start-up and no-band cases
     1.2 GHz, so the search brackets no band                        ring's gain where the loop will lock
24   tt, N = 23.25: bias noise common to the six      misses row 2  a 56 kOhm high_po and 7.2 pF filter on the     row ``jitter`` (model bench)
     starvers puts the ring at -75.7 dBc/Hz at 1 MHz                fixed-current mirror (29.35 ps, its resistor
                                                                    noise counted); three attempts recorded
25   tt, ss, ff: after park the off band units of     slow settle   the loop bench presets their switch nodes;     row ``lock`` (loop bench); the standby exit
     ring node b start below ground and settle over                 the ring itself is not mended yet              waits for the standby runs
     microseconds, so the ring speeds up by 0.55%
26   ff, 105 C, 1.71 V: the late flag fires at        loses lock    late ramp resistor 7 to 16 um (3.8 to 7.4 ns   the pump sweep's late check at the crossings
     1.88 ns, under the widest pulse in lock (3.1 ns)               over the crossings)
==== ================================================ ============= ============================================== ==============================================

Third landing
-------------

==== ================================================ ============= ============================================== ==============================================
No.  Failing case                                     Severity      Fix                                            Covered by
==== ================================================ ============= ============================================== ==============================================
27   CI needs about 365 CPU minutes, so it passes     CI time       loop bench without its placement deck, nearer  the README's CPU table from the clean-clone CI
     the 120-minute stop on a 2-core machine                        lock and on the smallest netlists; dac rows in run; ``ci_time`` on the pending list while the
                                                                    fewer decks; the whole loop a make target      total stays above 240 CPU minutes
28   tt, sixteen units on the real filter: a third    misses row 8  a cascode in each leg on levels that follow    row ``pump_filter_charge`` (bench
     of the charge returns through the dump                         the trim, so the source drains no longer       ``pump_filter`` at every corner); row
                                                                    follow ``icp``; the model measures the pump    ``model_match``
                                                                    on the real filter
29   tt: the kicks sit on the target period, so       row 2 wrong   kicks on the ring's measured period, the bench a known-answer test of the kick placement
     they cover 0.07 to 0.28 of a cycle                             fails under 90% coverage; bias noise through   (``make test``); row ``jitter``
                                                                    the measured tuning gain, sources in power
30   ss, sample 1: units 8 to 15 copy units 0 to 7    row 3 judged  every unit of every pump deck draws its own    row ``frac_spur_gain`` at every corner on
                                                      on 8 units    sample                                         sixteen distinct units
31   N = 23.25: standby exit shortens two divider     row 4         not built yet (standby repairs)                not built yet
     cycles, first error -3.1 ns                      unproven
32   CTRL enables written in standby are not taken    setting lost  not built yet (standby repairs)                not built yet
     at exit
33   listed misses match the start of a FAIL line,    a check that  a listed miss names its case and figure, and   the logic bench's matcher test and a
     so the settled-error checks can never fail       cannot fail   a worse figure fails                           deliberate test bug that worsens one figure
                                                                                                                   (``make test``)
34   tt: bias noise shared by the six starvers sets   misses row 2  split starver with a filtered fixed segment    not built yet (the ring's redesign); row
     the ring's phase noise                                                                                        ``jitter`` pending
35   after park the band bank's off switch nodes      relock        a defined DC level on each off switch node     not built yet; the loop bench presets them
     float, so the ring runs up to 0.55% slow
36   op-amp in lp: 42 to 46 degrees at two            hold ringing  at least 55 degrees in lp on the hold load     not built yet (hold bench)
     crossings
37   ss: the tuning budget needs 9.15% each side      lock lost     the ring's gain at ss must rise or its drift   row ``tuning_margin`` (pending, three
     against 6.5 and 8.0%                                           fall                                           attempts)
38   the two-run substitute still exceeds 240 CPU     CI time       the closed transistor loop kept and shortened; as 27
     minutes                                                        the substitute only where it saves
39   the tuning path's pole (about 50 MHz) is in      row 6 about   a Vctrl-step deck measures the pole at each    rows ``phase_margin`` and ``model_match``;
     neither the model nor the phase margin           3 deg high    corner, and the model and the behavioural      row ``behavioural_spur_gain``
                                                                    ring carry it
40   ss, N = 23.5: the ring is released before the    relock        not built yet (standby repairs)                not built yet
     divider, so the first error reaches 1.46
     periods
41   a cascode between source and steering pair       misses row 8  as 28                                          as 28
     leaves the pair's common node on the output
42   ss, divider edge 315 ps after the ring's edge:   a ring        the select register takes a pick only when     row ``hold_changes`` (signoff/retimer.toml):
     the retimer's pick alternates every reference    period of     two in a row agree (majority with its own      five phases 1 ps apart across each decision
     period                                           error at      state), on select clocks buffered apart from   point, three periods each, at ss and ff on
                                                      25 MHz        ``divp``                                       the extracted block
45   ss, -40 C, 1.2 GHz: drawn clock wiring slows     misses row 3  6/12 um clock drivers, wire estimates from     row ``spacing`` at every corner, ss at -40 C
     ``ck``, so ``phb`` comes two periods after                     extraction                                     among them
     ``pha``
==== ================================================ ============= ============================================== ==============================================

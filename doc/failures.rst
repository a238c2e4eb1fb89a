Design failures
===============

Each note gives what went wrong, its cause and the fix.

Loop logic and co-simulation
----------------------------

- The Icarus 13 testbench crashed at start-up. Calling ``.size()`` on a queue
  declared inside an automatic task crashes ``vvp``. The records now live in a
  fixed array at module level.
- The reset check reported unknown outputs that were known. Icarus 13's
  ``$isunknown`` returned true on a concatenation of known values. The check
  now tests ``(^value) === 1'bx``.
- ``vlnggen`` wrote a hidden library named ``.so``. It names the library after
  its first ``.v`` argument, and our sources are ``.sv``. The build runs in its
  own folder and renames the library.
- A stray file named ``0.9`` appeared in the project root. In an ngspice
  control block ``let x = y > 0.9`` redirects output to a file. Control
  scripts compare with ``gt``.
- The smoke deck flagged equal values as different, because interpolated
  measures are not exact integers. It now compares the absolute difference
  with 0.5.
- A failed measure, left at -1, read as swap = 0 in the smoke deck. It now
  compares the raw voltage with the expected level.
- The first residue-alignment check took the mean as the constant and failed
  on short runs of correct logic. It now requires the spread of (late units
  minus 16 times the edge error) to stay below two units, which is exactly the
  condition that one constant exists.
- The DAC-off case ran the alignment check, which expects late units. The
  check now runs with the DAC on only.

Behavioural loop
----------------

- The behavioural loop never locked. A parameter named ``nint`` evaluated as
  ngspice's built-in function of that name, so the pump current came out 93
  times too low. The parameters are now ``n_integer`` and ``n_fraction``.
- The behavioural retimer flops were slower than a ring period. XSPICE
  ``d_dff`` adds default rise and fall delays of 1 ns to ``clk_delay``. Every
  XSPICE delay is now set.
- A false fractional spur of -65 dBc appeared with the DAC on. A
  ``dac_bridge`` sometimes drops its end-of-ramp breakpoint, so a receiver saw
  one edge a time step late in every fourth cycle. Each timed output now
  drives a second, delayed bridge that forces a time point at the end of the
  edge.
- Picosecond timing errors followed the modulator's pattern. An ``adc_bridge``
  switches only at simulator time points, so a mid-rail threshold adds
  detection error. The behavioural receivers switch at the top of the swing.
- One behavioural run read p as 0 and ran away. The d_cosim library was
  rebuilt while the run was loading it. ``make behavioural`` depends on
  ``cosim``, and no build runs beside a simulation.
- A 16-input B source took a third of the matrix-load time. It is now a
  linear ``poly`` E source.
- ``d_osc`` warned of a frequency at or below zero during the first DC
  iteration. Its control input is offset so that the table starts at 0.1 GHz.

Ring oscillator
---------------

- Switches at twice the minimum length halved the ring's speed. The switches
  are at 0.15 um and the starving devices at 0.3 um.
- Large starving devices charge-shared their inner nodes into the output, so
  the frequency barely followed the current and the ff to ss spread was about
  2.2 times. The switches were made stronger and the starving devices
  moderate.
- MIM band units spread by 20 to 30% over the capacitor corners against a node
  capacitance set mostly by devices, so the band ratio swung from 2.4 to 3.95
  between corners. The band units are now nfet and pfet gate capacitors.
- Gate capacitors behind a floating series switch had more off-state
  capacitance than units whose channel ends are driven. The band drivers now
  drive the channel ends.
- A plain lvt follower stopped tracking near vctrl = 0.5 V, because its Vgs is
  about 0.45 V at microamps. The control path is a super source follower with
  a 0.5 uA bias.
- The follower lagged by 6.6 degrees at 2 MHz. Its output mirror was halved
  together with its resistor.
- At ss with vctrl = 1.4 V the follower's input device had 86 mV across it and
  the local gain fell to 0.84 of the secant. The feedback pfet was widened to
  24 um.
- Parking by switching the first starving device's gate dumped about 160 fC
  into its bias, so the first cycles after a restart ran 3.5% slow for 10 ns.
  The park switch is a series device at the rail in every stage.
- That rail switch weakened the pull-up and the duty cycle fell to 45.5%. The
  pfet starving ratio went up to 17 and the output buffer to 3:9.
- Taking the follower's bias from the starving bias gave an 8 ns settling tail
  after park. It is taken from the beta multiplier.
- In the bench, a ``meas`` whose delay fell within one time step of a crossing
  misplaced that crossing and gave 0.1% glitches. Edges are measured again
  from 0.4 period earlier.
- In the bench, vectors made with ``let`` in a transient's plot vanish at the
  next ``tran``. State is kept in the const plot.

- The ring drifted 58.6% at tt between -40 C at 1.71 V and 105 C at 1.89 V.
  Its beta-multiplier current and its control current rose 64% and 35% from
  -40 to 105 C, and the gate-capacitor bank moved light and heavy bands in
  opposite directions. The fixed current is now the Vgs of a wide lvt nfet
  over res_high_po, a long nfet on a supply tap takes current out as the
  supply rises, and the band units are MIM capacitors behind nfet switches.
  Drift is now 4.2%, 7.1% and 4.8% at tt, ss and ff, so ss still misses (three
  attempts are recorded in ``doc/attempts/``).
- The first drift attempt was sized in direct decks on ``sky130.lib.spice``
  and missed on the combined models that the sign-off runs, whose temperature
  behaviour differs. Direct decks now include the header that the sign-off
  writes.

- The model bench estimated the ring's phase noise at -74.9 dBc/Hz at 1 MHz
  (the budget is -92), which makes the jitter 32.4 ps at tt. Bias noise shared
  by all six starvers sets it, mostly from the vbn diode and its copy into the
  vbp branch, with the reference current a smaller share. A 300 kHz filter on
  the fixed-current mirror's gate removed the reference's share (28.65 ps).
  The diode's share needs a lower mirror ratio or a larger diode and a band
  retune, which is still open.

Divider
-------

- Taking ``out`` from the last cell gave 2 ns of latency at ss. The output is
  a flop clocked directly by ``clk`` (0.59 ns at ss).
- The P register loaded before the restart edge had rippled through cells 1
  to 3, so a change from 7 to 8 caused a false swallow and an extra ``out``
  edge eight periods later. Each cell now has a latch that holds its P bit
  while its modulus input is high.
- With the clocked pfet of a TSPC flop at the supply end, charge left in the
  stack set the flop while the clock was high (ff, the first cycle counted 22
  instead of 23). The clocked pfet is next to the first-stage node.
- The first gated clock pulse after reset was clipped, because the enable came
  from a flop slower than half a period at ss. The clock is gated by a NAND two
  inverters later, and the synchronizer flops are faster.
- The reset synchronizer's master was not cleared, so with the clock stopped
  low a stale value could release the clock. A first clear through a NOR
  stored a 1. The clear is a NAND on the inverted reset.
- Minimum pass gates lost the value in the synchronizer's half-period handoff
  at ss, so the first edge came one period late after a restart. The first
  flop is clocked from the ``clk`` pin and upsized.
- Cell 1's modulus signal had to reach cell 0 within one ``clk`` period, which
  limited ss to about 1.85 GHz. Cell 0 swallows through a flop that holds its
  output one period late, which gives two periods.
- The decode that detects all cells restarting limited ss to 2.1 GHz. It was
  upsized.
- In the bench, an edge count of 3.9999 ended loops early, ``destroy all``
  between runs froze the digital P sequencer, and the XSPICE elements cut the
  truncation tolerance to 1, which added 20% more time points
  (``xtrtol=7`` restores it).

Retimer
-------

- The first bench run faulted all 48 pulses. The bench's reset source had the
  wrong polarity.
- With minimum transmission gates and about 100 ps of ``ck``/``ckb`` skew,
  the half-period path FF4f to the select mux to FF5 missed setup at tt and
  1.2 GHz. A latch follows FF4f, and FF5 is a mux flip-flop that takes the
  select.
- With ``rst`` asserted while the clock ran, ``phb`` cleared, rose again and
  cleared a second time, because the clear acted through clocked keepers and
  left the master free. Each master has a NAND and each slave a NAND keeper.
- A NOR with its clear in the slave's forward path gave 530 ps from clock to
  output at ss and 1.4 GHz. The forward path is inverters, and the clear sits
  in the keepers.
- The pha to phb spacing was 10 to 17 ps off at ss and 1.4 GHz, because e0,
  coming from a mux with more load, reached the output flops later than e1.
  e0 is retimed in a mux flop identical to the delay flop, with a spare flop
  on e1, and the error is about 2 ps.
- At ss, 1.4 GHz and 55% duty, FF5 took the falling-edge path one period late,
  because the latch's minimum output inverter could not charge FF5's master in
  the 321 ps low phase. The latch output is 0.84/1.68 um and the mux flops'
  legs 0.84 um.
- Each ``meas`` result printed a ``name = value`` line that signoff collected
  as a figure. The bench keeps its measurements in vectors.
- At ss, -40 C and 1.71 V the drawn block gave ``phb`` two ring periods
  after ``pha`` at 1.2 GHz (1.997 to 1.999 periods in bench ``spacing`` on the
  extracted block, and up to 1.19 at 1.1625 GHz), so the late units would
  weigh the residue on an edge two periods late. The drawn ``ck`` and ``ckb``
  carry 80 and 84 fF of wiring, and the ``inv6`` drivers had been sized for
  the 8 fF that the schematic estimated. ``ck`` rose 242 ps after the ring's
  edge and peaked at 1.62 V, and the flop chain from FF5 through FF6 to the
  output flops no longer fit in a ring period. The schematic with the
  extracted wiring showed the same fault (1.99 periods), but the benches had
  run the schematic with the old estimates and the drawn block only at ss
  (105 C) and ff. The clock drivers are now 6/12 um, ``make wire-estimates``
  sets every ``cw_*`` from the extracted block, and bench ``spacing`` runs
  the drawn block at every corner, with ss at -40 C among them.
- With the new clock drivers bench ``hold`` counted one pick change at ff
  (0, 1, 1 in the held phase that sat on FF2's decision point). The sweep
  that finds the points put FF2's at 461.25 ps with ngspice's default reltol
  and at 462.25 ps with 1e-4 and with 1e-5, so at the default the solver's
  error was a whole 1 ps step of both benches. Both benches now run at
  reltol 1e-4, the corners carry the points of that sweep, and the hold
  counts no change at ss or ff.

Op-amp, loop filter and output buffer
-------------------------------------

- The first op-amp netlist had ``inn`` on the output side of the mirror, which
  gave positive feedback. ``inn`` is on the diode side.
- A plain pmos-pair two-stage amplifier gave only 55 dB at a 1.4 V output at
  ss, and its tail left saturation at Vr = 1.1 V. The pair is L = 0.5 in its
  own well, with a pmos cascode, a low-density tail and a long, wide output
  load.
- A folded-cascode version reached 90 dB but was unstable from its mirror and
  fold poles within the power budget. It was dropped.
- Cutting every bias tenfold in ``lp`` left 42 degrees of phase margin in the
  filter, because C3 loads the output below the R3C3 zero. The output stage
  keeps a fifth of its current in ``lp``.
- A reservoir capacitor straight on the dump follower's output made the Miller
  loop unstable. The follower drives the reservoir through an isolating
  resistor, with the feedback split between the reservoir at low frequency and
  the amplifier's output at high frequency. The first values (500 Ohm, 1 pF)
  gave 122 Ohm at 2 MHz at ss, so they became 393 Ohm and 0.5 pF (57 Ohm).
- The hold switch was 540 Ohm at tt, so 336 uA moved ``icp`` by 0.18 V. It was
  made 1.5 times wider (179 Ohm at tt, 317 Ohm at ss).
- Mirrors of width 1 copying a diode of width 2 gave 4.7 uA instead of 5 uA. The
  diode is two units of width 1.
- At ff and 105 C the cascode left saturation (68 dB of gain). An lvt output
  nfet lowers the first-stage output node (71.5 dB).
- In the bench, a 10 GOhm DC servo let leakage from the pump-load devices rail
  the integrator. It is 10 MOhm.
- The op-amp bench ran past 30 minutes: a 10 ps step in the dump transient, a
  gain test left saturated before the transient, and a loop break of 1 GH and
  1 F that ngspice's HSPICE-compatible mode made twenty times slower. The bench
  uses a 25 ps step, resets the gain test and breaks the loop with 1 GOhm and
  10 nF.

Loop and ten-cycle benches
--------------------------

- The first transistor loop never locked. Its divider ran at about 17 instead
  of 24 and the phase error grew to 9.6 ns. The bench found the first divider
  edge in one ``tran`` and ran the loop in a second ``tran`` of the same
  ngspice session, and in a second run the d_cosim logic no longer saw its
  static settings, so it put out P = 0. A 30 ns run followed by a 70 ns run
  confirmed it (P = 0 throughout the second). Every transient that carries the
  logic is now a deck of its own.
- The ten-cycle run divided by 16 for its first four cycles at N = 23.25, for
  the same reason.
- Parsing the ten-cycle deck took 166 s before the first time step, and the
  time grew with the square of the device count. The command benches wrote a
  ``.spiceinit`` without the kit's compatibility mode. They now use the same
  settings as signoff's own decks (73 s on that deck, and 4 s instead of 85 s
  for 2000 plain transistors).
- At ss the ten-cycle charges came out at about 330 fC a cycle with the DAC
  on and off alike. The open integrator's operating point had the op-amp at
  the 1.71 V rail and the pump output at 0.07 V. The filter now starts in
  reset and is released at 5 ns.
- The ten-cycle readout judged the first divider cycle, which runs on the
  reset value of P, and counted one pattern fault in every run. Judging now
  starts one reference cycle later.
- A ten-cycle run ended with "command not found". A loop variable named
  ``cycles`` overwrote the path of the cycle readout that the shared bench
  library keeps under that name. The loop variable is ``count``.
- The loop's tuning deck tied the divider's ``p3`` to a node named ``1``,
  which floated. It is tied to the supply.

Detectors and pump
------------------

- With the detector reset about 200 ps after the later edge, the pump gave
  11 fC of net charge a cycle at zero phase offset (tt, code 16, 141 uA), a
  static phase error of about 78 ps. The switch gates of the sink and source
  units slew for 250 to 300 ps, so within a 200 ps overlap the steering never
  finished and the sink delivered 16% less charge than its current, the source
  7% more. Stronger select gates and bias decoupling changed little. The two
  reset delay inverters are now 0.5 um long, which makes the overlap 0.57 ns
  and the net charge 1.1 fC (about 8 ps).
- The first locking run of the loop ended at 99 ps after 0.9 us. The op-amp
  left its ``.ic`` preset with a glitch that took vctrl from 0.977 to 0.60 V
  within 5 ns and back within 20 ns, while the ring already ran, so the phase
  error grew to 735 ps before it fell. The ring now stays parked until 40 ns
  and the divider in reset until 50 ns, and the pump is unmuted 2 ns before
  the first reference edge. The tuning deck also measured the ring too soon
  after park (0.977 V against 0.965 V settled in the loop), and now measures
  twelve periods from 8 ns on. The next run ended at 18 ps.
- Into the real loop filter the pump gave only 0.62 to 0.70 of the charge per
  unit of edge offset that it gave into ammeters, so the model's loop gain was
  a third too high and its step response missed the transistors' by about
  30%. The op-amp cannot hold the summing node within a nanosecond, so
  ``icp`` moves by 15 to 33 mV during a pulse. The current sources' drains
  followed it while the out leg conducted and were pulled back to the dump at
  reset, taking that charge on about 1 pF over sixteen units with them. Each
  leg now has its own cascode, so the drains sit at one level whichever leg
  conducts, and bench ``pump_filter`` holds the two charges within 5% at every
  corner.
- The first cascoded unit left 24 fC at zero offset and gave 11 to 13% less
  charge on the down side than on the up side, which in lock is a static
  offset near 180 ps. While a leg was off, the node between its switch and
  its cascode floated about 0.2 V from its level with the leg on, and closing
  the switch took that charge from the source's drain, which recovers slowly.
  A dummy device on each such node, driven like the other leg's switch, now
  carries it across as the leg closes: 1.5 to 1.9 fC at zero offset into the
  filter. Switches over one shared cascode fixed it into ammeters, but that
  cascode's drain followed the summing node again (15.4% into the filter).

Bias
----

- At ff, 105 C and 1.71 V the bias bench counted one start-up fault: with
  ``en`` low, Vr stayed at 57 mV instead of below 50 mV. The ladder's top
  switch (a 4 um pfet) leaks about 60 nA there into 900 kOhm. An nfet now
  pulls the ladder's top to ground while the bias is off. At tt Vr is
  unchanged (0.899 V), and the crossing run then gave no fault.

Model, logic bench and CI
-------------------------

- At ff the transistor loop ended at 181 ps. The reference was placed against
  the first retimed edge after reset, but the first divider cycle after reset
  has its own length, and at ff the second edge came one ring period earlier
  against the reference, so the loop started from -590 ps. The reference is
  now placed against the second retimed edge and the pump unmuted just before
  it; ff then locked at 32 ps (CI run, schematic).
- A first try at the model-row fault left the op-amp's Miller capacitor out.
  The model bench then measured a higher GBW (224 MHz) and the phase margin
  rose to 63.4 degrees, because the model's op-amp has one pole and cannot see
  a lost compensation. The fault became a doubled pump-reference mirror, which
  moves the model's bandwidth to 3.78 MHz at tt.

- The loop's tuning deck measured twelve ring periods in a 30 ns transient.
  With the new ring the slowest bands at ss run near 0.48 GHz, so the search
  at ss stopped with a measure out of its interval. The deck now runs 50 ns.
- The first CI run with the model and the dac bench was killed by the
  kernel's out-of-memory handler: each transistor loop and each judged dac
  deck takes about 2 GB, and three loops with nine dac decks at once passed
  the machine's 23 GB. The dac decks of a corner now run one after the other.
- The loop bench called the model bench's decks from its own run folder, so
  the shared bench library took that folder as the project root and found no
  readouts. The call now runs from the root. A failure of the comparison with
  the model no longer voids the transistor figures of the same run.
- The logic bench judged the nearest band against the tuning table at 0.9 V,
  while the search runs with the filter in reset at Vr, which is 0.854 V at
  ss and 0.944 V at ff. On the fitted tables that read as dozens of wrong
  bands at ss and ff. The checks now use the table's Vr.
- The model exited non-zero when one target of its bandwidth sweep did not
  lock, which voided every figure of the run at ss and ff. Unlocked targets
  are now a figure of their own (row calibration_range).
- The ring's bias filter used a 740 kOhm ``res_xhigh_po``. The kit writes the
  body of that resistor as a resistor whose value depends on its own voltage,
  and ngspice gives such a resistor no noise, so the model bench counted none
  for it. Counted with a plain resistor, that filter made the ring noisier
  (-73.3 dBc/Hz at 1 MHz) than no filter. The filter is now 56 kOhm of
  ``res_high_po`` on 7.2 pF, which is mostly capacitor.
- At ss the transistor loop sat 110 to 150 ps from the reference for its last
  25 cycles. The off band units of ring node ``b`` float on their switch nodes,
  which the park leaves at the top of the node's swing, so after release they
  were driven below ground and climbed back over microseconds, and the ring
  kept speeding up by a few tenths of a percent through the run. The loop
  bench now starts those nodes at their running level. The ring itself still
  does this after every release from park (listed as ring_park_start).
- The late flag's ramp was sized to 2.5 ns at tt from a resistor into a MIM
  capacitor, so it follows the RC corners. At ff, 105 C and 1.71 V it fell to
  1.88 ns, under the widest pulse in lock (about 3.1 ns, two ring periods at
  0.8 GHz and the reset overlap), so lock could have been lost there. The
  resistor is now 16 um long, which gives 3.8 to 7.4 ns over the crossings.
- The pump sweep's mute, reset and select checks failed at tt and at every
  crossing with no fault in the pump. The mute and reset edges and the
  count's return to zero fell inside charge windows, and on long time steps
  the ideal source at ``out`` rang, so a window's charge depended on where it
  was cut. Those edges now fall in cycles that are not measured, with fine
  breakpoints around them.
- The sequencer stopped in CAL_FAIL when the target lay beyond the end band
  at Vr, although the ring reaches it within 0.4 to 1.4 V (N = 24 at ss,
  N = 16 and 17.5 at ff). It now screens such a target at the Vr tap on its
  side and, beyond that tap, trims from the ring's gain where the loop will
  lock, because the plain secant trim gave 1.46 MHz at ff and N = 16.
- The 5 ns step of the loop bench placed its first reference edge before the
  detector left reset, so the detector missed it and the pump delivered
  14 ns pulses. The loop slewed Vctrl towards ground and slipped a cycle. The
  bench needs a reference edge after the reset and before the first divider
  edge for any lead above about 4.8 ns (listed as step_5ns).
- The impulse-sensitivity kicks were placed on the target period, several
  periods apart, while the kick deck's ring ran 0.66% slow at tt. The 30 kicks
  then covered only 0.07 to 0.28 of a cycle and the nfet window got one
  sample. The kicks are now placed on the ring's own measured period, and the
  bench stops when they cover less than 90% of a cycle.
- The two pump decks of the model bench drew the same mismatch sequence, so
  units 8 to 15 of every sample copied units 0 to 7 and the spur row was judged
  on eight independent units. The sixteen units now sit in one deck as
  separate instances, each with its own sample.
- In some mismatch samples the model bench stopped on an ngspice error in the
  pump deck: the plain Newton start of the operating point overflowed an
  expression of the kit's models. The operating points of the bias and
  op-amp decks now start from gmin stepping.
- A scratch run of the dac bench started with Vr at -0.74 V and the source
  mirror off, a wrong operating point of the bias, and its figures meant
  nothing. The bench now fails when a deck starts with Vr more than 0.2 V from
  mid-supply.
- The loop bench's trim deck closed the real filter in DC feedback on the same
  bias, and at a few codes its operating point landed on a wrong state with
  the unit current up to 30% high. The codes chosen so far were not among
  them. The bias's op-amp outputs now drive diode stand-ins, as in the bias
  bench, and the filter's impedance is read on a bias of its own.
- With the cascoded pump the model's trimmed loop fell to 1.53 MHz at ss,
  under 1.6 MHz. The trim constant K was worked out for a pump that gives the
  filter all of its DC charge and a filter of R1 alone at fc, while the pump
  gives 0.80 to 0.91 of it (model bench) and C2, C3 and the tuning pole take a
  little more. K is now 10% higher, which puts the model's loop at 1.69 to
  2.30 MHz over tt, ss and ff on the parameter files of the clean-clone CI
  run (schematic).
- The model added the pump's offset charge with the wrong sign. The model
  bench prints it positive when the up side wins, as up sinks current, while
  the model added it as a sourced current, so at tt the model settled at
  -13.8 ps where the same charge gives +11 ps. The model now sinks a positive
  offset charge. The transistor loop's static error of about -85 ps at tt
  comes from a charge that neither deck of the pump measures (pending list,
  lock_tt).
- With the cascoded pump the transistor loop settles about -84 ps from zero
  at tt (loop bench in the clean-clone CI run of 5fdfdd7, schematic). The
  late path's detector resets about 1.4 ns after the early edge and kicks the
  switch gates of every unit through its path mux, and the floating node
  under the sink's out cascode then refills from the summing node, about
  5 fC a cycle. The fix is not built: wider sink dummies broke the pump's
  charge row at ss (lock attempt 2), and rows lock and lock_tt stay pending.
- The first run of the model bench with shared corner decks ran them twice
  at tt: a mismatch sample compared its header, with the mismatch switched
  off and the seed line dropped, against the nominal run's, which carries a
  seed line as well. The comparison now leaves seed lines out, since no deck
  draws a random number with the mismatch off, and a sample's spur figure
  reads the same whichever run ran the decks.
- With the divider held 315 ps after the ring's rising edge at ss, the
  retimer's pick alternated every reference period, and with it the latency
  by one ring period (design review, finding 42). The select register took a
  new pick at every divider edge, and its own clock load on ``divp`` moved
  FF2's decision by about 3 ps, which was enough to flip the next pick. The
  select register now takes the majority of the last two picks and its own
  state, so it changes only when two picks in a row agree, and it and the
  two pick flops run on their own buffers from ``div``. On the schematic
  before the change, bench ``hold`` (signoff/retimer.toml) counted 22
  changes at ss with the decision points at 317.4 and 671.6 ps, and none on
  the drawn block after it.
- With the vote, the select kept its reset state one divider edge longer
  than before, so bench dac at ff judged its first cycle a ring period late
  and read dac_cancel -3.62 dB on the schematic. All three vote inputs left
  reset at 0, so the first pick was outvoted. FF3 now stores the pick
  inverted, with an inverter after it, so the pick leaves reset at 1 against
  0 for the previous pick and the select, and the first vote takes the first
  pick.


# MIKAL

MIKAL is a 0.8 to 1.2 GHz fractional-N clock generator for the PHY of a
stacked-memory interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 16 to 24 with a 16-bit fraction. A three-stage current-starved ring with
a 5-bit band bank is divided by a multi-modulus divider that a first-order
modulator steps between N and N + 1. The quantization error of the modulator
is cancelled by a hybrid PFD/DAC: the divider edge is retimed to the ring and
also delayed by one ring period, two tri-state detectors compare the reference
with each of the two edges, and each of 16 pump units follows one of them. The
number of units on the late edge is the modulator's residue, so the cancelling
charge comes from the same units, switches and edges as the phase error, and
the loop keeps its 2 MHz bandwidth at a fractional N.

```
            +-----+   +---------+       +-------------+     +-------------+
  ref ----->| pfd |-->| cp_dac  |--icp->| loop_filter |--+->| vco (ring,  |--+--> outbuf --> clkout
  50 MHz    | A,B |   | 16 units|       | R1 C1 C2,   |  |  | 5-bit bands)|  |
            +-----+   +---------+       | R3 C3, dump |  |  +-------------+  |
             ^   ^      ^ sel0..15      +-------------+  vctrl              |
         pha |   | phb  |                                                   |
            +-----------+      +------------+      +---------+              |
            |  retimer  |<-div-|  divider   |<-----+  ring   |<-------------+
            | e0, e1,   |      | N = 16 + P |
            | swap      |      +------------+
            +-----------+            ^ P
                 |  falling edge of (pha OR phb)
                 v                   |
            +--------------------------------+
            | loop logic: modulator, residue |
            | requantizer, DWA, LFSR swap    |
            +--------------------------------+
```

The control logic (`mikal_top`) wraps the loop path with an APB register
block, the start-up sequencer (band search, pump trim, lock detection and the
re-search after a lasting loss of lock) and the standby controller. An
event-driven C++ model runs the real logic, compiled by Verilator, around
blocks fitted to short transistor decks at each corner, and carries
calibration, bandwidth, spurs and the jitter estimate.

The blocks and their ports are in [doc/blocks.rst](doc/blocks.rst), the
logic in [rtl/README.rst](rtl/README.rst) and its co-simulation in
[bench/cosim/README.rst](bench/cosim/README.rst). The model is described in
[model/README.rst](model/README.rst), the decks that fit it in
[bench/model/README.rst](bench/model/README.rst), the logic bench around it in
[bench/logic/README.rst](bench/logic/README.rst), the transistor DAC run in
[bench/dac/README.rst](bench/dac/README.rst) and the readouts in
[readout/README.md](readout/README.md). The behavioural loop that proved the
residue alignment before any transistor went in is described in
[bench/behavioural/README.rst](bench/behavioural/README.rst). Design failures
and their fixes are kept in [doc/failures.rst](doc/failures.rst), the
recorded attempts at rows still missed in `doc/attempts/`, and the review of
the plan in [doc/design_review.rst](doc/design_review.rst).

## Set-up and use

On a fresh machine with the tools listed below, two commands do everything:

```
make loop     # builds the readouts, the model and the logic library, then runs the CI loop bench at tt
make test     # readout, model, logic, loop-deck and co-simulation tests
```

`make loop` runs bench `loop` at tt, as CI does: the ring's band and Vctrl
for 1.2 GHz, the pump trim, the reference placement, then 31 reference cycles
of the whole transistor loop and the model on the same phase step. It prints
each deck's start, simulated time and CPU time while it runs (in about an
hour on a quiet machine), and at the end the settled phase error, the power,
the model's match and the CPU time. `signoff sim` exits with status 1 when a
row is missed, so `make` then stops with `Error 1` after every figure has
been printed; the figures of the run stand either way, and the rows still
missed are those of `signoff/pending`. The whole 0.9 us transistor loop is
`make loop-full CORNER=tt` (tt, ss or ff), which is too long for CI.

Any bench runs alone at one corner with `make bench-NAME CORNER=ss` (vco,
drift, bias, filter_ac, model, loop, dac, and the longer block sweeps
divider, retimer, pump, opamp and outbuf), `signoff sim signoff/mikal.toml
pump_filter --corner ss` runs the pump into the loop filter, and `make
bench-logic` runs the logic bench. The crossings of the short block benches
run with `make crossing-NAME CROSSING=ss_cold` (ss_cold, ff_hot_low,
ss_rc_low, ff_rc_high, from `bench/crossings.toml`). `make behavioural` runs
the behavioural loop, and `make fitted-tables` refits the logic bench's
parameter tables from the model bench. `.ci/run` is CI: it builds from
source, runs the tests, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending` and its own CPU time however it
ends.

The project needs these tools where the machine image puts them: ngspice 45
with d_cosim and `vlnggen`, Verilator, Icarus Verilog, g++, GNU make, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
The last line that `signoff run` prints is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason.

## Results

Every figure below comes from the schematic (kit devices with junction areas
and estimated wire loads) or from the model fitted to it, except the
behavioural loop, which runs ideal models around the real loop logic. The run
that made each figure is named with it (`make bench-NAME CORNER=...`, which is
`signoff sim`, on the committed design). No block is drawn yet, so no figure
comes from an extracted layout. The model's jitter is an estimate from
simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| range_low, lowest frequency | at most 0.8 GHz | 0.616 | 0.480 | 0.778 | schematic, vco |
| range_high, highest frequency | at least 1.2 GHz | 1.602 | 1.285 | 1.988 | schematic, vco |
| band_overlap, least overlap | at least 2% | 17.5 | 15.0 | 21.1 | schematic, vco |
| jitter, 100 kHz to 25 MHz at N = 23.25 | at most 15 ps | 29.60 (missed) | tt only | tt only | model, model |
| frac_spur_gain, five samples | at least 15 dB | 38.9 | 37.1 | 41.7 | model, model |
| relock after 1 ms of standby | at most 3 us | not built | not built | not built | model |
| ref_spur | at most -32 dBc | ss only | not built | ss only | extracted layout, refspur |
| bandwidth_low after trim | at least 1.6 MHz | 1.82 | 1.94 | 1.95 | model, model |
| bandwidth_high after trim | at most 2.4 MHz | 1.97 | 2.06 | 2.31 | model, model |
| phase_margin after trim | at least 55 deg | 63.1 | 61.0 | 63.9 | model, model |
| power at 1.2 GHz | at most 22 mW | 7.88 | tt only | tt only | schematic, loop |
| model_match, step response | at most 20% | 29.4 (missed) | 30.7 (missed) | 32.3 (missed) | model and schematic, loop |
| lock_tt, settled phase error | at most 50 ps | 35.6 | tt only | tt only | schematic, loop |
| lock, settled phase error | at most 50 ps | 35.6 | 17.1 | 42.1 | schematic, loop |
| logic_bench, failed checks | 0 | 0 (21 listed misses) | no corner | no corner | model, logic |
| flow_setup, flow_hold, flow_violations | 0 | not built | not built | not built | flow |
| calibration_range (own row) | 0 unlocked targets | 0 | 0 | 0 | model, model |
| drift (own row) | at most 5% | 4.22 | 7.14 (missed) | 4.75 | schematic, drift |
| tuning_margin (own row) | at least 0% | 0.54 | -3.90 (missed) | 1.34 | schematic, drift |
| filter_margin (own row) | at least 55 deg | ss only | 57.5 | ss only | schematic, filter_ac |
| trim_steps (own row) | at most 6% | 5.93 | 5.92 | 5.95 | schematic, bias |
| bias_startup (own row) | 0 | 0 | 0 | 0 | schematic, bias |
| retimer_edges (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| loop_clock (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| divider_pattern (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| dac_cancel (own row) | at least 15 dB | 20.7 | 20.4 | 26.5 | schematic, dac |
| dac_charge (own row) | at most 1 unit | 0.41 | 0.42 | 0.25 | schematic, dac |
| dac_selects (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| behavioural_spur_gain (own row) | at least 15 dB | 38.8 | no corner | no corner | behavioural |

The frac_spur_gain figures are the least of five mismatch samples at each
corner (38.9 to 41.3 dB at tt). The model's bandwidth, margin and calibration
figures come from a sweep of N = 16 to 24 with a pair across a band edge, in
which the logic itself searches the band and trims the pump. Every target
locks at every corner. At ss the two highest targets (N = 23.9 and 24) and at
ff the two lowest (16 and 17.5) lie beyond the end band at Vr, so the
sequencer screens them at the Vr tap on their side and, beyond that tap,
trims from the ring's gain where the loop will lock. The widest bandwidth,
2.31 MHz at ff, is the target at N = 17.5 on band 31.

Other figures of the same runs:

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| ring gain at the 1.2 GHz band, MHz/V | 249 | 210 | 299 | schematic, vco |
| ring gain over all bands, MHz/V | 149 to 290 | 105 to 211 | 220 to 414 | schematic, vco |
| ring and buffer power at 1.2 GHz, mW | 2.16 | 1.78 | 2.59 | schematic, vco |
| ring phase noise at 1 MHz, dBc/Hz | -75.5 | | | estimate, model |
| jitter by source: ring, op-amp, bias, pump, reference, residue, ps | 29.6, 0.8, 0.7, 0.4, 0.3, 0.3 | | | estimate, model |
| unit current over the trim codes, uA | 3.53 to 20.98 | 2.89 to 17.12 | 4.35 to 25.96 | schematic, bias |
| filter impedance at 2 MHz, kOhm | 11.61 | 13.48 | 9.87 | schematic, filter_ac |
| pump charge per unit of edge offset against its DC current | 0.69 | 0.71 | 0.84 | schematic, dac |
| loop band, trim and preset vctrl | 6, 11, 0.896 V | 0, 14, 0.951 V | 15, 6, 0.923 V | schematic, loop |
| loop power at 1.2 GHz, mW | 7.87 | 7.04 | 8.95 | schematic, loop |

The transistor loop starts from the band and vctrl that its own tuning deck
finds for 1.2 GHz, with the off band units of ring node ``b`` started at their
running level (they float, and after a release from park they take
microseconds to settle), and from the trim code that puts the bandwidth at 2 MHz,
with the reference placed 300 ps ahead of the second retimed edge (the first
divider cycle after reset has its own length), and runs for 0.9 us. The pump
is unmuted just before that edge. The phase error is the largest of the last
20 reference cycles, taken between each reference edge and the earlier of the
two retimed edges. The same run is a phase step from lock, so the loop bench
fits the model at its corner, locks it on the same band and trim, applies the
same step, and prints the largest difference of the two responses, each about
its own settled error, as a share of the step (`step_err_pct`).

The loop figures above come from the clean-clone CI run of the commit that
made the calibration reach the ends of the band bank. The loop now locks at
every corner (35.6, 17.1 and 42.1 ps). With the ring settled the transistor
step is a clean one, and the model recovers faster than the transistors
(29.4, 30.7 and 32.3% of the step). A scratch deck with sixteen units on the
real loop filter reads only 0.65 to 0.67 of the pump's DC charge per unit of
edge offset, against 0.99 to 1.02 into the model bench's ammeters, and with
that gain set by hand the model comes to 16.0, 17.9 and 22.0%
(doc/attempts, model_match attempt 3).

CPU time of each bench, in seconds on one core, from the runs above (the loop and dac rows from the CI run):

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 86 | 80 | 113 |
| drift | 108 | 110 | 107 |
| bias | 15 | 16 | 16 |
| filter_ac | 1 | 1 | 1 |
| model, each of 7 runs a corner (the nominal run) | 166 | 153 | 195 |
| dac | 1672 | 1562 | 1944 |
| loop, with the model's parameters and match | 3711 | 3269 | 4175 |
| logic (no corner) | 167 | no corner | no corner |
| behavioural (no corner), DAC on and off | 45 | no corner | no corner |

The loop and the dac bench are far above the 5 CPU minutes that the other
benches keep to, so CI takes about 80 minutes on 8 cores (the last
clean-clone run, with one more simulation beside it), not 30, which the pending list records. The block sweeps of the divider, retimer, pump,
op-amp and output buffer take 6 to 26 CPU minutes each and run as make
targets (`bench/blocks.toml`) outside CI.

## Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet, each with its reason, and CI prints it.
The rows still missed are the jitter (the ring's bias noise), the model's
match to the transistor step (the pump's charge gain into the real filter),
and the ring's drift and tuning margin at ss, each with three attempts in
doc/attempts. The hold bench and the model's standby case (row relock), the
retimer layout (row ref_spur), the logic flow and the datasheet are still to
come. The logic bench's listed misses (the model's static error from its
fitted pump offset, and three older misses on hand-made tables) are printed
by the bench and listed there too. The block sweeps at the crossings
(doc/blocks.rst) left the detector's complement skew, the output buffer's
power at ff with res and cap high and the retimer's latency at ss and -40 C
slightly outside their budgets, which the list also carries.

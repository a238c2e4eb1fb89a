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
for 1.2 GHz, the pump trim, the reference placement, then 21 reference cycles
of the whole transistor loop and the model on the same phase step. It prints
each deck's start, simulated time and CPU time while it runs (in about 45
minutes), and at the end the settled phase error, the power,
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
parameter tables from the model bench. `make layout` draws the retimer into
`build/layout/retimer.gds` (part of `make all`), `signoff run
signoff/retimer.toml` checks it (DRC, LVS and rows hold_changes, spacing
and spacing_edges on the extracted block), `make retimer-points CORNER=ss`
finds the arbiter's decision points that the corners of that configuration
carry, and `make wire-estimates` sets the schematic's wire estimates from the
extracted block. `.ci/run` is CI: it builds from
source, runs the tests, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending` and its own CPU time however it
ends.

The project needs these tools where the machine image puts them: ngspice 45
with d_cosim and `vlnggen`, Verilator, Icarus Verilog, g++, GNU make, the
sky130A PDK under `$PDK_ROOT`, the Python in `$PYTHON_EXE` with the `klayout`
module (which draws the retimer), and `signoff`, the project's sign-off
command, with the Magic, netgen and KLayout that it runs for DRC, LVS and
extraction.
The last line that `signoff run` prints is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason.

## Results

Every figure below comes from the schematic (kit devices with junction areas
and estimated wire loads) or from the model fitted to it, except the
behavioural loop, which runs ideal models around the real loop logic. The
figures of the first table come from the clean-clone CI run of commit
131e98d, as `signoff run` printed them (the run of 43d5761 printed the same
figures). The retimer is drawn (doc/blocks.rst,
Retimer layout), and its own configuration, `signoff/retimer.toml`, judges
the extracted block. The benches of `signoff/mikal.toml` still simulate its
schematic, whose wire estimates are set from the drawn block, so no figure
of the first table comes from an extracted layout except rows hold_changes,
spacing and spacing_edges. The model's jitter is an estimate from simulated
sensitivities and device noise.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| range_low, lowest frequency | at most 0.8 GHz | 0.616 | 0.480 | 0.778 | schematic, vco |
| range_high, highest frequency | at least 1.2 GHz | 1.602 | 1.285 | 1.988 | schematic, vco |
| band_overlap, least overlap | at least 2% | 17.5 | 15.0 | 21.1 | schematic, vco |
| jitter, 100 kHz to 25 MHz at N = 23.25 | at most 15 ps | 18.85 (missed) | tt only | tt only | model, model |
| frac_spur_gain, least of five samples | at least 15 dB | 37.4 | 37.7 | 39.5 | model, model |
| relock after 1 ms of standby | at most 3 us | not built | not built | not built | model |
| ref_spur | at most -32 dBc | ss only | not built | ss only | extracted layout, refspur |
| bandwidth_low after trim | at least 1.6 MHz | 1.79 | 1.66 | 1.95 | model, model |
| bandwidth_high after trim | at most 2.4 MHz | 1.90 | 1.75 | 2.31 | model, model |
| phase_margin after trim | at least 55 deg | 59.9 | 57.0 | 62.3 | model, model |
| power at 1.2 GHz | at most 22 mW | 8.99 | tt only | tt only | schematic, loop |
| model_match, step response | at most 20% | 13.1 | 14.1 | 17.0 | model and schematic, loop |
| lock_tt, settled phase error | at most 50 ps | 92.2 (missed) | tt only | tt only | schematic, loop |
| lock, settled phase error | at most 50 ps | 92.2 (missed) | 43.6 | 168.2 (missed) | schematic, loop |
| logic_bench, failed checks | 0 | 0 (5 listed misses) | no corner | no corner | model, logic |
| flow_setup, flow_hold, flow_violations | 0 | not built | not built | not built | flow |
| pump_filter_charge (own row) | at most 5% | 1.05 | 4.90 | 2.06 | schematic, pump_filter |
| calibration_range (own row) | 0 unlocked targets | 0 | 0 | 0 | model, model |
| drift (own row) | at most 5% | 4.22 | 7.14 (missed) | 4.75 | schematic, drift |
| tuning_margin (own row) | at least 0% | 0.54 | -3.90 (missed) | 1.34 | schematic, drift |
| filter_margin (own row) | at least 55 deg | ss only | 57.5 | ss only | schematic, filter_ac |
| trim_steps (own row) | at most 6% | 5.96 | 5.95 | 5.97 | schematic, bias |
| bias_startup (own row) | 0 | 0 | 0 | 0 | schematic, bias |
| retimer_edges (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| loop_clock (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| divider_pattern (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| dac_cancel (own row) | at least 15 dB | 25.1 | 18.0 | 19.2 | schematic, dac |
| dac_charge (own row) | at most 1 unit | 0.30 | 0.61 | 0.74 | schematic, dac |
| dac_selects (own row) | 0 | 0 | 0 | 0 | schematic, dac |
| behavioural_spur_gain (own row) | at least 15 dB | 38.6 | no corner | no corner | behavioural |
| hold_changes (signoff/retimer.toml) | 0 | ss and ff | 0 | 0 | extracted layout, hold |
| spacing (signoff/retimer.toml), also 0.0006 at ss, -40 C | at most 0.25 ring periods | 0.0024 | 0.0009 | 0.0009 | extracted layout, spacing |
| spacing_edges (signoff/retimer.toml), also at ss, -40 C | 0 | 0 | 0 | 0 | extracted layout, spacing |

The frac_spur_gain figures are the least of five mismatch samples at each
corner, each sample with sixteen units and two retimed paths of its own. The
samples run the ring, pump-charge, trim and filter decks of their corner
without mismatch, each sample its own (bench/model/README.rst). The model's bandwidth,
margin and calibration figures come from a sweep of N = 16 to 24 with a pair
across a band edge, in which the logic itself searches the band and trims the
pump. Every target locks at every corner. The model takes the pump's charge
per unit of edge offset into the real loop filter (0.87, 0.80 and 0.92 of its
DC charge at tt, ss and ff) and the tuning path's pole (29, 18 and 84 MHz).
The trim's constant now counts that loop gain: it is 10% above the value for
a pump that gives the filter all of its charge, which moved the trimmed loop
from 1.53 to 2.06 MHz over the corners (the clean-clone CI run of 1991981) to 1.66 to
2.31 MHz (the run of 43d5761), and the jitter estimate at tt from 20.3 to 18.8 ps with the wider
loop (rtl/README.rst, Pump trim code).

The pump's unit has a cascode in each leg, on levels that a small generator
in `cp_dac` derives from the trimmed bias, so the current sources' drains no
longer follow the summing node of the filter, and a dummy device on the node
under each cascode carries it across as a leg closes. Bench `pump_filter`
drives sixteen units from the detectors into the real filter and into
ammeters at Vr, at ±200 and ±600 ps of edge offset. The charge per unit of
offset into the filter lies within 1.1, 4.9 and 2.1% of that into ammeters at
tt, ss and ff, and the zero-offset charge is 1.5 to 1.9 fC.

The transistor loop starts from the band and Vctrl that its own tuning deck
finds for 1.2 GHz, with the off band units of ring node ``b`` started at their
running level, from the trim code that puts the bandwidth at 2 MHz, and with
the reference placed 300 ps ahead of the first divider edge by a small
placement deck (`bench/loop/README.rst`). In CI it runs 21 reference cycles
and judges the last 10. The same run is a phase step from lock, so the loop
bench locks the model, fitted at its corner, on the same band and trim,
applies the same step, and prints the largest difference of the two
responses, each about its own settled error, as a share of the step
(`step_err_pct`). The model's parameters come from the model bench's decks,
which the loop bench runs itself at its corner.

The loop settles with a static phase error: about -88 ps at tt, -40 ps at ss
and -155 ps at ff, where the model, on the offset charge that the pump's
decks measure, settles at +10 ps at tt. The cause is in the pump unit. Its
path-mux gates take both detectors' signals, and when the late path's
detector resets, about 1.4 ns after the early edge, it kicks the switch gates
of every unit, although no unit is on that path at N = 24. The kick lands on
the floating node under the sink's out cascode, which then refills from the
summing node over the whole cycle, about 5 fC a cycle over sixteen units. The
decks that measure the pump's offset charge fire both detectors on one edge,
so neither the model nor bench `pump_filter` sees it. The mend is not built
yet, and rows lock and lock_tt stay on the pending list with this reason.

The whole 0.9 us loop (`make loop-full CORNER=tt`, bench `loop_full`, run at
commit 21a1f08, which differs from 5fdfdd7 in the model's offset sign, the
step of the model bench's pump deck and the benches' run control) reads 80.8 ps over its last 20 of 45 cycles
(mean -70.3 ps), a match of 7.9% over 44 cycles and 8.03 mW, in 5495 CPU s. It
ran at ss on commit fba7a67 (the circuits of 21a1f08):
37.7 ps over its last 20 of 45 cycles (mean -31.5 ps), a match of 12.3% over
44 cycles and 7.20 mW, in 4104 CPU s, and at ff on the same commit 167.7 ps
(mean -136.9 ps, missed), a match of 6.6% and 9.12 mW, in 5295 CPU s.

Other figures of the same CI run:

| Figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| ring gain at the 1.2 GHz band from the model's tuning table, MHz/V | 243 | 212 | 288 | schematic, model |
| tuning path's pole, MHz | 29.0 | 17.5 | 83.5 | schematic, model |
| pump charge per unit of edge offset into the filter, against its DC charge | 0.869 | 0.804 | 0.916 | schematic, model |
| pump offset charge, fC (positive when the up side wins) | -1.4 | -3.8 | 3.0 | schematic, model |
| ring phase noise at 1 MHz, dBc/Hz | -79.8 | | | estimate, model |
| jitter by source: ring, op-amp, bias, pump, reference, residue, ps | 18.8, 0.9, 0.7, 0.4, 0.3, 0.3 | | | estimate, model |
| kick coverage of a ring period | 0.961 | 0.960 | 0.960 | schematic, model |
| loop band, trim and preset vctrl | 6, 11, 0.896 V | 0, 14, 0.952 V | 15, 7, 0.922 V | schematic, loop |
| loop power at 1.2 GHz, mW | 8.99 | 8.05 | 10.18 | schematic, loop |
| pump zero-offset charge into the filter, fC | 1.5 | 1.1 | 1.9 | schematic, pump_filter |

CPU time of each CI bench at each corner, in seconds on one core, as each
run printed it in the clean-clone CI run of 131e98d (eight cores, with
nothing else on the machine). Every run of the model and loop benches runs
its own parameter decks:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, with the model's parameter decks and match | 1235 | 1097 | 1484 |
| dac | 557 | 483 | 817 |
| vco | 63 | 58 | 85 |
| drift | 99 | 104 | 101 |
| bias | 11 | 9 | 16 |
| filter_ac | ss only | 0.5 | ss only |
| pump_filter | 93 | 83 | 114 |
| model, nominal run | 115 | 108 | 148 |
| model, 105 C run (row relock, no decks yet) | 0 | 0 | 0 |
| model, five mismatch samples together | 503 | 474 | 680 |
| logic (no corner) | 174 | no corner | no corner |
| behavioural (no corner) | 39 | no corner | no corner |

`signoff/retimer.toml` runs bench hold at ss and ff (92 and 140 CPU s),
bench spacing at tt, ss, ff and ss at -40 C (198 to 245 CPU s each) and DRC,
LVS and extraction in about 15 s, and its layout fault reruns LVS alone.

The benches of `signoff/mikal.toml` took 146 CPU minutes and those of
`signoff/retimer.toml` 18, and the whole run, with the build, the tests and
the three fault runs (238 s on eight cores), 179 CPU minutes (`times` at the
end of `.ci/run`) in 39 minutes. That is within 240 CPU minutes but over the
30 minutes that CI aims at, because the mikal benches alone take 28 minutes,
and the longest of them, the loop bench at ff, runs 24 minutes on one core. The run of 600af89 took 269 CPU
minutes in 65 minutes with another simulation beside it for most of its time.
The pending list records the CI time with three attempts in doc/attempts.
The loop deck
(916 to 1170 CPU s in the run of 43d5761, before it ran its own parameter decks) and the dac bench's sequence deck are about 13,500
equations each, most of them the sixteen pump units, and their steps are set
by the ring's edges. A longer time step in the loop deck reads the static
error 25 ps off for 12% less time. A settling run on a digital ring, divider
and retimer costs 55% of the transistor loop at the same step and settles
122 ps away from it, while with the transistor retimer it settles where the
transistor loop does (doc/attempts). The block sweeps of the divider, retimer,
pump, op-amp and output buffer take 6 to 26 CPU minutes each and run as make
targets (`bench/blocks.toml`) outside CI.

## Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet, each with its reason, and CI prints it.
The rows still missed are lock at every corner (the pump's charge from the
late detector, above), the jitter (the ring's bias noise, estimated at
18.8 ps), and the ring's drift and tuning margin at ss, with their attempts in
doc/attempts. The hold bench and the model's standby case (row relock), the
extracted retimer in the loop and dac benches and the reference-spur bench
(row ref_spur), the logic flow and the datasheet are still to come. The logic bench prints its five listed misses, each held at its figure:
one trim case at ss and one on the hand-made ff table at the lowest ring gain
of the sweep, and three older misses on hand-made tables. The block sweeps at
the crossings (doc/blocks.rst) left the detector's complement skew, the
output buffer's power at ff with res and cap high slightly outside their
budgets, and the retimer's outputs clearing 1.19 ns after reset at ss, past
the 1 ns that its sweep allows, which the list also carries.
CI takes longer than the 30 minutes that it aims at, with the cost of each
bench in the table above.

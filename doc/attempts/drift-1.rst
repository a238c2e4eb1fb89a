Drift attempt 1: flat reference, supply compensation and a MIM band bank
=========================================================================

Change
------

The beta multiplier and the xhigh_po degeneration were replaced. The fixed
ring current is now the Vgs of a wide lvt device over a res_high_po resistor,
mirrored 5.35 times, and the control follower degenerates into res_high_po.
A long nfet on a tap of vdd (0.65 VDD, xhigh_po over res_high_po) takes current
back out of the ring reference as the supply rises. The band bank changed from
nfet and pfet gate capacitors to MIM units behind nfet switches, with a fixed
MIM load of 25 fF a node.

Reason
------

At tt the old bias gave 48.7, 62.1 and 79.8 uA of fixed current at -40, 27
and 105 C (+64%) and 7.24, 8.46 and 9.75 uA of control current at 0.9 V
(+35%). Fed from an ideal current the ring itself changes far less with
temperature, so the drift came from the bias. The supply adds +8.7% from 1.71
to 1.89 V when cold, although the fixed current rises only 2.7%, so the ring
needs a current that falls with the supply. A first version with the old gate
capacitor bank reached about 3% on band 16 but 13% on band 0, because the
bank's inversion charge grows with supply and temperature, so light and heavy
bands drift in opposite directions. With linear MIM units the bands drift
alike.

Results
-------

Schematic, ``signoff sim signoff/mikal.toml drift --corner C`` and
``signoff sim signoff/mikal.toml vco --corner C``.

================== ====== ====== ======
Figure             tt     ss     ff
================== ====== ====== ======
drift_pct          8.27   10.52  6.82
tune_up_min_pct    10.58  9.92   10.44
tune_down_min_pct  9.58   8.24   10.82
half_step_max_pct  1.71   2.06   1.49
tuning_margin_pct  -1.40  -5.34  1.13
f_low_ghz          0.595  0.476  0.723
f_high_ghz         1.527  1.230  1.866
overlap_min_pct    23.9   19.3   29.9
kv_min_mhz_v       185    125    281
kv_max_mhz_v       343    237    505
duty_max_pct       54.5   53.4   56.4
power_mw           2.18   1.80   2.56
================== ====== ====== ======

Verdict
-------

Missed. The sizes were tuned on the kit's ``sky130.lib.spice`` models, while
signoff runs the combined models, whose temperature behaviour differs. With
the combined models the ring still ran about 7% faster at 105 C than at
-40 C on band 16. The control gain was also too high (505 MHz/V at ff), and
the duty cycle at ff left the 45 to 55% contract.

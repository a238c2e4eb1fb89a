* vco: three-stage current-starved ring with MIM band bank

.subckt vco_inv in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends vco_inv

* one starved inverter; hold low keeps it running
.subckt vco_stage in out vbp vbn hold vdd vss
xmph ns hold vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ park switch at the rail, off the switching nodes; 40 mV drop
xmps np vbp ns vdd sky130_fd_pr__pfet_01v8 w=66 l=0.3 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 17x the vbp diode, above the nfet ratio to make up for the park switch drop; twice min length against flicker
xmpi out in np vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch, min length because 0.3 halves the speed
xmni out in nn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch, strong enough that the starver still sets the current at ss
xmns nn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 13x the vbn diode
xmnh out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park pull-down
cw_ns ns vss 2f
cw_np np vss 2f
cw_nn nn vss 2f
.ends vco_stage

* band capacitors of one ring node
* MIM units keep the band load linear, so every band drifts alike over
* supply and temperature. Gate-capacitor units made the heavy bands slow down
* with temperature while the light ones sped up, which no bias can follow.
* An off unit floats on its switch node and still couples through it, so each
* MIM is sized for the step it adds, not as a plain binary multiple.
.subckt vco_bank node s0 s1 s2 s3 s4 vss
xc0 node m0 sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 $ 4.4 fF, a step of about 2.9 fF against 2 fF of switch node
xc1 node m1 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
xc2 node m2 sky130_fd_pr__cap_mim_m3_1 w=2.67 l=2.67
xc3 node m3 sky130_fd_pr__cap_mim_m3_1 w=3.68 l=3.68
xc4 node m4 sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xs0 m0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, a few kOhm against 28 kOhm of the unit at 1.3 GHz
xs1 m1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch width doubles with the bit
xs2 m2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs3 m3 s3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xs4 m4 s4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
cw_m0 m0 vss 2f
cw_m1 m1 vss 2f
cw_m2 m2 vss 2f
cw_m3 m3 vss 2f
cw_m4 m4 vss 2f
.ends vco_bank

* one band bit: s is high when the bit is set
.subckt vco_bit bit s vdd vss wn=0.42 wp=0.84
xi1 bit nbit vdd vss vco_inv wn=0.84 wp=1.68
xi2 nbit s vdd vss vco_inv wn={wn} wp={wp}
cw_nbit nbit vss 2f
cw_s s vss 6f
.ends vco_bit

.subckt vco vctrl band0 band1 band2 band3 band4 park out vdd vss

* band drivers, shared by the three banks
xbit0 band0 s0 vdd vss vco_bit wn=0.42 wp=0.84 $ drives three minimum switches
xbit1 band1 s1 vdd vss vco_bit wn=0.42 wp=0.84
xbit2 band2 s2 vdd vss vco_bit wn=0.84 wp=1.68
xbit3 band3 s3 vdd vss vco_bit wn=0.84 wp=1.68
xbit4 band4 s4 vdd vss vco_bit wn=1.68 wp=3.36 $ drives three 6.72 um switches

* park input
xip park npark vdd vss vco_inv
xjp npark hold vdd vss vco_inv

* reference current, Vgs/R
* The ring runs faster as its thresholds fall with temperature, so its fixed
* current is the Vgs of a low-density lvt device over a high_po resistor,
* which falls by a quarter from -40 to 105 C while high_po stays flat.
xmv1 vd vg vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ wide lvt at about 18 uA, deep in weak inversion for a steep negative Vgs tempco
xmv2 pv vd vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower that closes the loop through xrv
xrv vg vss vss sky130_fd_pr__res_high_po w=0.35 l=27.0 $ 25 kOhm sets about 18 uA; high_po moves under 2% over temperature
xmvp pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror, lvt to keep headroom for xmv2 at ss and -40 C
xmvd vd pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror

* fixed part of the ring current, filtered
* Noise of the reference and its mirror reaches all six starvers alike, so
* xmpf takes pv through a low-pass near 370 kHz. vctrl enters through xm3 and
* bypasses it. The filter settles to 0.1% about 5 us after the supply ramp,
* which is close to the bias settle of the start-up sequence.
* Above the corner the resistor's own noise falls as 1/(R C^2), so the filter
* is mostly capacitor. The resistor is high_po because the kit models the
* xhigh_po body as a noiseless behavioural resistor, which hides this noise.
xrf pv pvf vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 56 kOhm, no DC current
xcf pvf vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF to vdd, beside about 0.5 pF of xmpf gate
xmpf vbn pvf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=41.2 l=2 ad=11.948 as=11.948 pd=82.98 ps=82.98 $ 5.15x

* start-up
xms0 st2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak load, below 1 uA
xms1 st vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak load, below 1 uA
xms2 st vd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the kick off once vd is up
xms3 pv st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick

* control: super source follower and degeneration resistor
xm1 vx vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ wide lvt at 0.3 uA keeps vs above 0 V down to vctrl = 0.5 V
xm2 vs vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low Vsg leaves xm1 headroom at vctrl = 1.4 V and ss
xm3 vbn vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xm2 into the ring reference
xrc vs vss vss sky130_fd_pr__res_high_po w=0.35 l=35.0 $ 32 kOhm, about 30 uA/V; high_po so the gain holds over temperature
xmb vx pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower bias, 0.3 uA from the reference, which the ring does not disturb; low for a small Vgs at vctrl = 0.4 V

* supply compensation
* At fixed current the ring speeds up with the supply, most when cold. xmsub
* takes current from the ring reference in proportion to a tap of vdd, and
* its gm falls as the mobility does, so it takes more away when cold.
xmsub vbn va vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2.0 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 18 uA at tt; from 1.71 to 1.89 V it rises by 7.7 uA at -40 C and 4.6 uA at 105 C
xra vdd va vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.0 $ xhigh_po on top, so the tap rises with temperature and offsets part of the mobility loss in xmsub
xrb va vss vss sky130_fd_pr__res_high_po w=0.35 l=110.0 $ 102 kOhm puts the tap near 0.68 VDD; the divider takes about 13 uA

* ring reference
xmnr vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5.13 l=1.0 ad=1.488 as=1.488 pd=10.84 ps=10.84 $ diode for the nfet starvers; long, which about halved the ring's supply sensitivity at fixed current
xmnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5.13 l=1.0 ad=1.488 as=1.488 pd=10.84 ps=10.84 $ same current into the pfet diode
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.3 ad=1.117 as=1.117 pd=8.28 ps=8.28 $ diode for the pfet starvers

* ring
x1 c a vbp vbn hold vdd vss vco_stage
x2 a b vbp vbn vss vdd vss vco_stage
x3 b c vbp vbn vss vdd vss vco_stage
xba a s0 s1 s2 s3 s4 vss vco_bank
xbb b s0 s1 s2 s3 s4 vss vco_bank
xbc c s0 s1 s2 s3 s4 vss vco_bank

* fixed load, linear like the bank
xfa a vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 18 fF, the most that still lets band 0 reach 1.2 GHz at ss and -40 C
xfb b vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xfc c vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

* output, taken from c, which is low while parked
xo1 c o1 vdd vss vco_inv wn=1 wp=3 $ threshold above mid-rail, because the MIM bank leaves c high for longer than low
xo2 o1 out vdd vss vco_inv wn=3 wp=9
xda a da vdd vss vco_inv wn=1 wp=2
xdb b db vdd vss vco_inv wn=1 wp=2

* wire estimates
cw_a a vss 6f
cw_b b vss 6f
cw_c c vss 6f
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_vs vs vss 2f
cw_vx vx vss 2f
cw_vg vg vss 2f
cw_vd vd vss 2f
cw_pv pv vss 3f
cw_pvf pvf vss 2f
cw_va va vss 2f
cw_st st vss 2f
cw_st2 st2 vss 2f
cw_npark npark vss 2f
cw_hold hold vss 3f
cw_o1 o1 vss 2f
cw_da da vss 2f
cw_db db vss 2f
cw_out out vss 2f
.ends vco

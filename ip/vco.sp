* vco: three-stage current-starved ring with MOS band bank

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
* Each unit is an nfet and a pfet gate on the node. The band drivers set their
* channel ends: an on nfet sees 0 V, an on pfet sees vdd, and an off unit sees
* the opposite rail, so its channel never inverts. The pair keeps rise and
* fall loads equal, and gate capacitance tracks the ring over the corners,
* which MIM does not.
.subckt vco_bank node x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 vdd vss
xcn0 x0 node x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 $ unit, long so the gate outweighs the overlap
xcn1 x1 node x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xcn2 x2 node x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xcn3 x3 node x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xcn4 x4 node x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xcp0 y0 node y0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 $ unit, matches the nfet unit
xcp1 y1 node y1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xcp2 y2 node y2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xcp3 y3 node y3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xcp4 y4 node y4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
.ends vco_bank

* one band bit: x is low and y high when the bit is set
.subckt vco_bit bit x y vdd vss wn=0.42 wp=0.84
xi1 bit nbit vdd vss vco_inv wn=0.84 wp=1.68
xi2 nbit sbit vdd vss vco_inv wn=0.84 wp=1.68
xdx sbit x vdd vss vco_inv wn={wn} wp={wp}
xdy nbit y vdd vss vco_inv wn={wn} wp={wp}
cw_nbit nbit vss 2f
cw_sbit sbit vss 2f
cw_x x vss 6f
cw_y y vss 6f
.ends vco_bit

.subckt vco vctrl band0 band1 band2 band3 band4 park out vdd vss

* band drivers, shared by the three banks
xbit0 band0 x0 y0 vdd vss vco_bit wn=0.84 wp=1.68 $ unit driver; widths double with the bit
xbit1 band1 x1 y1 vdd vss vco_bit wn=1.68 wp=3.36
xbit2 band2 x2 y2 vdd vss vco_bit wn=3.36 wp=6.72
xbit3 band3 x3 y3 vdd vss vco_bit wn=6.72 wp=13.44
xbit4 band4 x4 y4 vdd vss vco_bit wn=13.44 wp=26.88

* park input
xip park npark vdd vss vco_inv
xjp npark hold vdd vss vco_inv

* beta multiplier
* Its current rises with temperature as mobility falls. That narrows the
* frequency spread between ss (hot) and ff (cold), but widens it at ss cold
* and ff hot, and it scales as 1/R^2 against the 1/R of the control path.
xmb1 nbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a steady Vgs
xmb2 pbm nbm nrm vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xrbm nrm vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4 $ 16 kOhm sets 6.5 uA; its negative tempco helps at ss
xmp1 nbm pbm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
xmp2 pbm pbm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
xmpf vbn pbm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 12x, fixed part of the ring current

* start-up
xms0 st2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load, below 1 uA
xms1 st vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load, below 1 uA
xms2 st nbm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the kick off once nbm is up
xms3 pbm st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick

* control: super source follower and degeneration resistor
xm1 vx vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ wide lvt at 0.5 uA keeps vs above 0 V down to vctrl = 0.5 V
xm2 vs vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low Vsg leaves xm1 headroom at vctrl = 1.4 V and ss
xm3 vbn vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xm2 into the ring reference, which keeps vx light
xrc vs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 $ 20 kOhm, about 20 uA/V through xm3
xmb vx pbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower bias, 0.5 uA from the beta multiplier, which the ring does not disturb

* ring reference
xmnr vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.3 ad=0.45 as=0.45 pd=3.66 ps=3.66 $ diode for the nfet starvers
xmnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.3 ad=0.45 as=0.45 pd=3.66 ps=3.66 $ same current into the pfet diode
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.3 ad=1.12 as=1.12 pd=8.28 ps=8.28 $ diode for the pfet starvers

* ring
x1 c a vbp vbn hold vdd vss vco_stage
x2 a b vbp vbn vss vdd vss vco_stage
x3 b c vbp vbn vss vdd vss vco_stage
xba a x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 vdd vss vco_bank
xbb b x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 vdd vss vco_bank
xbc c x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 vdd vss vco_bank

* output, taken from c, which is low while parked
xo1 c o1 vdd vss vco_inv wn=1 wp=2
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
cw_nbm nbm vss 2f
cw_pbm pbm vss 2f
cw_nrm nrm vss 2f
cw_st st vss 2f
cw_st2 st2 vss 2f
cw_npark npark vss 2f
cw_hold hold vss 3f
cw_o1 o1 vss 2f
cw_da da vss 2f
cw_db db vss 2f
cw_out out vss 2f
.ends vco

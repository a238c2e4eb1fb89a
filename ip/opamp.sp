* two-stage Miller op-amp
.subckt opamp inp inn lp out ib vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 uA reference diode, two unit mirrors
xmlp nlp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 $ joins the diode in lp, density drops tenfold
xmsw ib lp nlp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lp switch, carries 9 uA
xmn pt ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA to the tail diode
xmpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ low density keeps the tail saturated at Vr = 1.1 V
xmpc vc pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.3 uA to the cascode bias
xmvc vc vc vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode gate near 0.5 V, tracks the corners
xmn2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA to the load diode
xmn2b pbl ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit in lp only
xmsw2 pb lp pbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps a fifth of the output current in lp
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load reference

* input stage
xmt tail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=27 $ 90 uA tail
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 $ own well, low Vsg for headroom at Vr = 1.1 V
xm2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
xmc1 nm vc d1 d1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ cascode lifts the first-stage gain
xmc2 n1 vc d2 d2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
xm3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ long mirror for output resistance
xm4 n1 nm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2

* output stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 $ lvt holds n1 low, so the cascode keeps its headroom when hot
xm7 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=38 $ 190 uA, wide and long, saturated at 1.4 V at ss

* compensation
xrz n1 nz vss sky130_fd_pr__res_high_po w=1.41 l=9 $ moves the zero into the left half plane
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF

* wire estimates
cw_tail tail vss 3f
cw_d1 d1 vss 2f
cw_d2 d2 vss 2f
cw_nm nm vss 2f
cw_n1 n1 vss 3f
cw_nz nz vss 2f
cw_pt pt vss 2f
cw_pb pb vss 3f
cw_vc vc vss 2f
cw_nlp nlp vss 2f
cw_pbl pbl vss 2f
.ends opamp

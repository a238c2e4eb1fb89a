* retimer: dual-edge divider retiming with load-matched phase swap
* Drawn by layout/retimer.py. The cw_* estimates carry the drawn wiring, set
* from the extracted block by layout/wire_estimates.py, and LVS compares
* without them.

* minimum inverter
.subckt retimer_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
.ends

* input and select buffer
.subckt retimer_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 fF input, drives a few gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
.ends

* output and clock phase driver
.subckt retimer_inv4 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF at 40 ps edges
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for equal edges
.ends

* clock driver
.subckt retimer_inv12 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 80 fF of drawn wiring and 35 fF of gates, full swing at ss and -40 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x for equal edges
.ends

* nand2
.subckt retimer_nand2 a b y vdd vss
xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
cw_x x vss 0.5f
.ends

* inverting majority, for the select register's vote
.subckt retimer_maj a b c y vdd vss
xna y a x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a reference period to settle
xnb x1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnc y c x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnd x2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xne x2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa y a y1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb y1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpc y c y2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpd y2 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpe y2 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
cw_x1 x1 vss 0.5f
cw_x2 x2 vss 0.6f
cw_y1 y1 vss 0.5f
cw_y2 y2 vss 0.5f
.ends

* transmission-gate flip-flop, rising edge, clear while rstb is low
.subckt retimer_dff d ck ckb rstb q vdd vss
xt1n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ input gate
xt1p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ input gate
xg1 m rstb mb vdd vss retimer_nand2
xi1 mb mf vdd vss retimer_inv
xt2n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xt2p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

xt3n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock-to-q path
xt3p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock-to-q path
xi2n q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three or four gates
xi2p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives three or four gates
xk2 q rstb sf vdd vss retimer_nand2
xt4n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xt4p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
cw_m m vss 2.0f
cw_mb mb vss 3.2f
cw_mf mf vss 0.8f
cw_s s vss 3.0f
cw_sf sf vss 2.2f
.ends

* transmission-gate latch, open while ck is high, clear while rstb is low
.subckt retimer_latch d ck ckb rstb q vdd vss
xt1n d ck l vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the flop input gate
xt1p d ckb l vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the flop input gate
xg1 l rstb lb vdd vss retimer_nand2
xi1 lb lf vdd vss retimer_inv
xt2n lf ckb l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xt2p lf ck l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xon q lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charges the FF5 master within a short low phase
xop q lb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ charges the FF5 master within a short low phase
cw_l l vss 2.0f
cw_lb lb vss 2.3f
cw_lf lf vss 0.7f
.ends

* mux flip-flop, rising edge, clear while rstb is low
* Both legs are the same gate pair and always hang on node x, so the
* selected and deselected inputs load the latch equally whatever swap is.
.subckt retimer_mdff d0 d1 sel selb ck ckb rstb q vdd vss
xs0n d0 selb x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leg 0, same as leg 1
xs0p d0 sel x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leg 0, same as leg 1
xs1n d1 sel x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leg 1, same as leg 0
xs1p d1 selb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leg 1, same as leg 0

xt1n x ckb m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide: master settles in a short low phase
xt1p x ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide: master settles in a short low phase
xg1 m rstb mb vdd vss retimer_nand2
xi1 mb mf vdd vss retimer_inv
xt2n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xt2p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

xt3n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the output edge
xt3p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the output edge
xi2n qi s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output buffer
xi2p qi s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the output buffer
xk2 qi rstb sf vdd vss retimer_nand2
xt4n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xt4p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

xo1 qi qn vdd vss retimer_inv2
xo2 qn q vdd vss retimer_inv4
cw_x x vss 1.8f
cw_m m vss 2.2f
cw_mb mb vss 3.2f
cw_mf mf vss 0.8f
cw_s s vss 3.5f
cw_qi qi vss 5.0f
cw_sf sf vss 2.2f
cw_qn qn vss 2.1f
.ends

* Divider retiming and phase swap after "A Dual Band 1.8GHz/900MHz, 750kb/s
* GMSK Transmitter Utilizing a Hybrid PFD/DAC Structure for Reduced Broadband
* Phase Noise", section PFD/DAC Circuitry (Figs. 3 to 5), in static CMOS
.subckt retimer vco div swap rst pha phb vdd vss

* clocks, ckb one stage behind ck
xc1 vco ckn vdd vss retimer_inv4
xc2 ckn ck vdd vss retimer_inv12
xc3 ckn ckd vdd vss retimer_inv4
xc4 ckd ckb vdd vss retimer_inv12

* divider input and tdel. divd crosses the block to the FF4 pair (14 fF drawn),
* so xd4 is the wider inverter, which keeps tdel near 0.1 ns at ss.
xd1 div divn vdd vss retimer_inv2
xd2 divn divp vdd vss retimer_inv2
xd3 divp dl1 vdd vss retimer_inv
xd4 dl1 divd vdd vss retimer_inv2

* reset and swap select
xr1 rst rstn vdd vss retimer_inv
xr2 rstn rstp vdd vss retimer_inv2
xr3 rstp rstb vdd vss retimer_inv4
xs1 swap swn vdd vss retimer_inv
xs2 swn sw vdd vss retimer_inv2
xs3 sw swb vdd vss retimer_inv2

* FF1 on rising and FF2 on falling ring edges
xff1 divp ck ckb rstb q1 vdd vss retimer_dff
xff2 divp ckb ck rstb q2 vdd vss retimer_dff

* arbiter: g1n falls when FF1 saw the edge first
xa1 q1 g2n g1n vdd vss retimer_nand2
xa2 q2 g1n g2n vdd vss retimer_nand2

* select clocks, buffered apart from divp so that the select register's
* switching does not move the edge that FF1 and FF2 sample
xe1 div sdn vdd vss retimer_inv2
xe2 sdn sdp vdd vss retimer_inv2

* FF3 takes the arbiter on the falling divider edge, and the flop after it
* keeps the pick before. The select register takes their majority with its
* own state at the next rising edge, while both FF5 inputs are low: it
* changes only when two picks in a row agree, so a divider phase at a
* decision point cannot make it alternate. FF3 holds the pick inverted, so
* that it leaves reset opposite to the other two and the select follows the
* first pick alone, as a plain register would.
xff3 g2n sdn sdp rstb pick_n vdd vss retimer_dff
xpi pick_n pick vdd vss retimer_inv
xpk pick sdn sdp rstb pick_d vdd vss retimer_dff
xvote pick pick_d sel_r vote_b vdd vss retimer_maj
xvi vote_b vote vdd vss retimer_inv
xsel vote sdp sdn rstb sel_r vdd vss retimer_dff
xseli sel_r sel_f vdd vss retimer_inv

* FF4 pair on the delayed divider
xff4r divd ck ckb rstb q4r vdd vss retimer_dff
xff4f divd ckb ck rstb q4f vdd vss retimer_dff

* q4f waits in a latch that opens on the next rising edge, so FF5 never
* takes it across a half period
xl4f q4f ck ckb rstb q4l vdd vss retimer_latch

* FF5 takes the path the arbiter picked. The delay flop is the same mux
* flop, and a spare one loads e1 as the delay flop loads e0, so e0 and e1
* reach the output flops at the same time.
xff5 q4l q4r sel_r sel_f ck ckb rstb e0 vdd vss retimer_mdff
xff6 e0 e0 vss vdd ck ckb rstb e1 vdd vss retimer_mdff
xff7 e1 e1 vss vdd ck ckb rstb spare vdd vss retimer_mdff

* load-matched mux flops
xma e0 e1 sw swb ck ckb rstb pha vdd vss retimer_mdff
xmb e1 e0 sw swb ck ckb rstb phb vdd vss retimer_mdff

* drawn wiring
cw_ckn ckn vss 6.5f
cw_ck ck vss 59.4f
cw_ckd ckd vss 4.1f
cw_ckb ckb vss 63.8f
cw_ck_ckb ck ckb 20.6f
cw_divn divn vss 1.5f
cw_divp divp vss 5.7f
cw_dl1 dl1 vss 1.4f
cw_divd divd vss 13.8f
cw_rstn rstn vss 1.3f
cw_rstp rstp vss 1.9f
cw_rstb rstb vss 93.6f
cw_swn swn vss 1.6f
cw_sw sw vss 18.5f
cw_swb swb vss 19.0f
cw_q1 q1 vss 6.1f
cw_q2 q2 vss 5.2f
cw_g1n g1n vss 2.5f
cw_g2n g2n vss 4.0f
cw_sdn sdn vss 23.1f
cw_sdp sdp vss 22.8f
cw_pick_n pick_n vss 5.9f
cw_pick pick vss 5.9f
cw_pick_d pick_d vss 9.2f
cw_vote_b vote_b vss 2.3f
cw_vote vote vss 4.5f
cw_sel_r sel_r vss 12.6f
cw_sel_f sel_f vss 5.9f
cw_q4r q4r vss 8.6f
cw_q4f q4f vss 6.0f
cw_q4l q4l vss 7.5f
cw_e0 e0 vss 18.0f
cw_e1 e1 vss 18.0f
cw_spare spare vss 0.7f
cw_pha pha vss 1.3f
cw_phb phb vss 1.4f
.ends

* divider: 16 to 31 multi-modulus divider, TSPC front cell

* gates, sized at the instance
.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_inv

* input a sits next to the output, so give it the late signal
.subckt divider_nand2 a b y vdd vss wn=0.64 wp=0.84
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nand2

.subckt divider_nand3 a b c y vdd vss wn=0.84 wp=0.84
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nand3

* input b sits next to the output, so give it the late signal
.subckt divider_nor2 a b y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nor2

* y = !(a1 a2 + b)
.subckt divider_aoi21 a1 a2 b y vdd vss wn=0.42 wp=1.26
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa1 n2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 n2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b n2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_aoi21

* static master-slave flop, rising edge of ckp, asynchronous clear of the slave
* The master needs no clear because every clock that feeds it is low during reset.
* qb is the slave storage node. It equals !q outside reset.
.subckt divider_dff d ckp ckn rst q qb vdd vss
xt1n d ckn a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate
xt1p d ckp a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate
xg1 a b vdd vss divider_inv wn=0.64 wp=1.26 $ drives the slave pass gate and keeper
xk1p k1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1q a ckn k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1r a ckp k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1n k2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xt2n b ckp qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate, sets clock-to-q
xt2p b ckn qb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate, sets clock-to-q
xg2 rst qb q vdd vss divider_nor2 wn=0.64 wp=1.68 $ drives next-state logic and a clock buffer
xk2p k3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2q qb ckp k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2r qb ckn k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2n k4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
cw_a a vss 2f
cw_b b vss 2f
cw_qb qb vss 2f
.ends divider_dff

* synchronizer flop: as divider_dff, with the master cleared as well, because
* its clock keeps running through reset or stops at either level
.subckt divider_sync d ckp ckn rst rstb q vdd vss
xt1n d ckn a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a clk period from the previous stage
xt1p d ckp a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a clk period from the previous stage
xg1 a rstb b vdd vss divider_nand2 wn=1 wp=1 $ clear holds b high, a stored zero
xk1p k1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1q a ckn k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1r a ckp k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk1n k2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xt2n b ckp qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate, sets clock-to-q
xt2p b ckn qb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate, sets clock-to-q
xg2 rst qb q vdd vss divider_nor2 wn=1 wp=3 $ the enable must settle within half a clk period
xk2p k3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2q qb ckp k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2r qb ckn k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xk2n k4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
cw_a a vss 2f
cw_b b vss 2f
cw_qb qb vss 2f
.ends divider_sync

* latch, open while en is high
.subckt divider_latch d en enb q vdd vss
xtn d en q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a full cell cycle to settle
xtp d enb q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a full cell cycle to settle
xi q qb vdd vss divider_inv $ keeper drive
xkp k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkq q en k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkr q enb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkn k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
cw_qb qb vss 2f
.ends divider_latch

* TSPC flop, rising edge, q = !(q + d m p) sampled
* In every TSPC flop the clocked pfet sits next to x. With it at the supply end,
* charge left in the stack reached x while the clock was high and set the flop.
* The clock is held low during reset, so only the output needs a clear device.
.subckt divider_tspc_swallow d m p ck rst q vdd vss
xp2 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge x within half a clock
xp3 n2 d n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge x within half a clock
xp4 n2 m n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge x within half a clock
xp5 n2 p n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge x within half a clock
xp1 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge x within half a clock
xn1 x q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback discharge, kept small for the loop load
xn2 x d n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swallow discharge, a full period to act
xn3 n3 m n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swallow discharge, a full period to act
xn4 n4 p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swallow discharge, a full period to act
xp6 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, weak against the falling-edge glitch
xn5 y x n5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate fast after the rising edge
xn6 n5 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate fast after the rising edge
xp7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output rise sets clock-to-q
xn7 q ck n6 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output fall
xn8 n6 y vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output fall
xn9 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, no contention while the clock is held
cw_x x vss 2f
cw_y y vss 2f
.ends divider_tspc_swallow

* TSPC output flop: q = (!f & !(d m p) & !gb) | (q & !(o2 & f)), with ob = !q
* f is cell 0's output taken after its clock buffer, which delays the discharge of x
* behind the evaluation of y.
.subckt divider_tspc_out f d m p gb ob o2 ck rst q vdd vss
xpa1 na2 f vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xpa2 na3 d na2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xpa3 na3 m na2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xpa4 na3 p na2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xpa5 n1 gb na3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xpb1 nb2 ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold branch, a full clock to act
xpb2 n1 o2 nb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold branch, a full clock to act
xpb3 n1 f nb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold branch, a full clock to act
xp0 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four in series set x within half a clock
xna1 x f na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xna2 x d na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xna3 na1 m na4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xna4 na4 p na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xna5 x gb na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xnb1 na ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xnb2 na o2 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xnb3 nb f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear path, a full clock to act
xp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, weak against the falling-edge glitch
xn4 y x n4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate fast after the rising edge
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate fast after the rising edge
xp6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output rise sets the divider latency
xn6 q ck n5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output fall
xn7 n5 y vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output fall
xn8 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, no contention while the clock is held
cw_x x vss 2f
cw_y y vss 2f
.ends divider_tspc_out

* TSPC flop, rising edge, q = !a sampled
.subckt divider_tspc_inv a ck rst q vdd vss
xp1 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light, a full clock to act
xp2 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light, a full clock to act
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light, a full clock to act
xp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, weak against the falling-edge glitch
xn4 y x n4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate
xp6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives two stage-one gates
xn6 q ck n5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output fall
xn7 n5 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output fall
xn8 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, no contention while the clock is held
cw_x x vss 2f
cw_y y vss 2f
.ends divider_tspc_inv

.subckt divider clk p0 p1 p2 p3 rst out vdd vss

* clock gate and reset synchronizer
* The enable rises after a falling clk edge and gates the clock two inverters
* later, so the gated clock always starts with a full pulse. A clear stops it at once.
xbin clk ckb vdd vss divider_inv wn=0.84 wp=1.68 $ clk drives only this and the first synchronizer
xbfree ckb ckf vdd vss divider_inv wn=1 wp=2 $ drives the clock gate and the synchronizer
xrstn rst rstn vdd vss divider_inv $ clears the synchronizer masters
xsync1 vdd clk ckb rst rstn sync1 vdd vss divider_sync
xsync2 sync1 ckb ckf rst rstn enable vdd vss divider_sync
xgate ckf enable ckg vdd vss divider_nand2 wn=1.5 wp=1.5 $ clock gate
xgatei ckg cki vdd vss divider_inv wn=2 wp=4 $ drives four TSPC clocks with sharp edges
xrst enable rsts vdd vss divider_inv wn=0.64 wp=1.26 $ TSPC clears, released before the first gated edge
xrstb rsts rstsb vdd vss divider_inv wn=0.64 wp=1.26 $ buffer to the static flop clears
xrstd rstsb rstd vdd vss divider_inv wn=2 wp=4 $ ten flop clears

* cell 0, clocked by clk
* f0d is f0 one clk period late, so cell 0 swallows only in the period after it
* restarts. Cell 1's modulus output then has two clk periods to arrive.
xf0 f0d m1 pr0 cki rsts f0 vdd vss divider_tspc_swallow
xf0d f0b cki rsts f0d vdd vss divider_tspc_inv
xf0i f0 f0b vdd vss divider_inv wn=1 wp=2 $ clock of cell 1 and input of f0d
xf0j f0b ck1 vdd vss divider_inv wn=1.2 wp=2.4 $ clock of cell 1

* cells 1 to 3 hold their P bit while their modulus input is high, because the
* register loads before the boundary edge has rippled through them
* cell 1
xl1 pr1 m1b m1 ph1 vdd vss divider_latch
xf1d m1 ph1 f1 df1 vdd vss divider_aoi21 wn=0.64 wp=2 $ cell 1 leg of the wrap detect, two clk periods
xf1 df1 ck1 f0b rstd f1 f1b vdd vss divider_dff
xm1d f1b m2b dm1 vdd vss divider_nor2 $ default size, a full cell-1 period
xm1 dm1 ck1 f0b rstd m1 m1b vdd vss divider_dff
xf1i f1 ck2n vdd vss divider_inv wn=0.64 wp=1.26 $ clock of cell 2
xf1j ck2n ck2 vdd vss divider_inv wn=0.64 wp=1.26 $ clock of cell 2

* cell 2
xl2 pr2 m2b m2 ph2 vdd vss divider_latch
xf2d m2 ph2 f2 df2 vdd vss divider_aoi21 $ default size, four clk periods
xf2 df2 ck2 ck2n rstd f2 f2b vdd vss divider_dff
xm2d f2b m3b dm2 vdd vss divider_nor2 $ default size, a full cell-2 period
xm2 dm2 ck2 ck2n rstd m2 m2b vdd vss divider_dff
xf2i f2 ck3n vdd vss divider_inv $ clock of cell 3
xf2j ck3n ck3 vdd vss divider_inv $ clock of cell 3

* cell 3, modulus input tied high
xl3 pr3 m3b m3 ph3 vdd vss divider_latch
xf3d m3 ph3 f3 df3 vdd vss divider_aoi21 $ default size, eight clk periods
xf3 df3 ck3 ck3n rstd f3 f3b vdd vss divider_dff
xm3 f3 ck3 ck3n rstd m3 m3b vdd vss divider_dff

* output, high for three clk periods from the edge on which every cell restarts
* gb is low when cells 1 to 3 all toggle on cell 0's next rising edge.
xwrap df1 df2 df3 gb vdd vss divider_nand3 wn=1.2 wp=0.84 $ wrap detect, two clk periods from cell 1
xo ck1 f0d m1 pr0 gb ob o2 cki rsts o vdd vss divider_tspc_out
xob o ob vdd vss divider_inv $ hold term
xo2 ob cki rsts o2 vdd vss divider_tspc_inv
xoi o nout vdd vss divider_inv wn=0.84 wp=1.68 $ output stage and register clock
xoutb nout out vdd vss divider_inv wn=1.5 wp=3 $ 20 fF in about 40 ps
xpck nout pck vdd vss divider_inv wn=0.64 wp=1.26 $ register clock

* modulus register, loaded on the rising edge of out
xp0 p0 pck nout rstd pr0 pr0b vdd vss divider_dff
xp1 p1 pck nout rstd pr1 pr1b vdd vss divider_dff
xp2 p2 pck nout rstd pr2 pr2b vdd vss divider_dff
xp3 p3 pck nout rstd pr3 pr3b vdd vss divider_dff

* wire estimate, 2 fF a net and 0.1 fF/um of route
cw_clk clk vss 2f
cw_ckb ckb vss 2f
cw_ckg ckg vss 3f
cw_ckf ckf vss 2f
cw_rstn rstn vss 2f
cw_sync1 sync1 vss 2f
cw_enable enable vss 2f
cw_rsts rsts vss 2f
cw_rstsb rstsb vss 2f
cw_rstd rstd vss 6f
cw_cki cki vss 4f
cw_f0 f0 vss 2f
cw_f0b f0b vss 3f
cw_f0d f0d vss 2f
cw_ck1 ck1 vss 3f
cw_ph1 ph1 vss 2f
cw_df1 df1 vss 2f
cw_f1 f1 vss 2f
cw_f1b f1b vss 2f
cw_dm1 dm1 vss 2f
cw_m1 m1 vss 2f
cw_m1b m1b vss 3f
cw_ck2n ck2n vss 3f
cw_ck2 ck2 vss 3f
cw_ph2 ph2 vss 2f
cw_df2 df2 vss 2f
cw_f2 f2 vss 2f
cw_f2b f2b vss 2f
cw_dm2 dm2 vss 2f
cw_m2 m2 vss 2f
cw_m2b m2b vss 2f
cw_ck3n ck3n vss 2f
cw_ck3 ck3 vss 2f
cw_ph3 ph3 vss 2f
cw_df3 df3 vss 3f
cw_f3 f3 vss 2f
cw_m3 m3 vss 2f
cw_m3b m3b vss 2f
cw_gb gb vss 3f
cw_o o vss 2f
cw_ob ob vss 2f
cw_o2 o2 vss 2f
cw_nout nout vss 4f
cw_pck pck vss 3f
cw_out out vss 2f
cw_pr0 pr0 vss 3f
cw_pr1 pr1 vss 2f
cw_pr2 pr2 vss 2f
cw_pr3 pr3 vss 2f
cw_p0 p0 vss 2f
cw_p1 p1 vss 2f
cw_p2 p2 vss 2f
cw_p3 p3 vss 2f
cw_rst rst vss 2f
.ends divider

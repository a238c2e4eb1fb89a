MIKAL loop bench: band switch nodes of a running ring
* Reads which ring nodes are high while parked, and the top of the swing of the
* band switch nodes on nodes a and c, which start at the bottom of their swing
* and settle at once. Run in the bench's run folder (see README.rst).

.include header.spice
.include cells.spice
.include ip/cp_dac.sp
.include ip/loop_filter.sp
.include ip/mikal_analog.sp
.include bench/lib/drivers.sp
.options method=trap klu xtrtol=7

* supply, control and park
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vpark parksrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpark parksrc park 2k

* ring on band 0 with its loads in the loop
xvco vctrl 0 0 0 0 0 park ring vdd 0 vco
xdiv ring 0 0 0 vdd vdd div vdd 0 divider
xret ring div 0 vdd pha phb vdd 0 retimer
xout ring vdd clkout vdd 0 outbuf
cw_ring ring 0 12f
cload clkout 0 0.5p

.control
save v(xvco.a) v(xvco.b) v(xvco.c)
+ v(xvco.xba.m0) v(xvco.xbc.m0) v(xvco.xba.m1) v(xvco.xbc.m1) v(xvco.xba.m2) v(xvco.xbc.m2)
+ v(xvco.xba.m3) v(xvco.xbc.m3) v(xvco.xba.m4) v(xvco.xbc.m4)
tran 20p 30n

meas tran park_a find v(xvco.a) at=0
meas tran park_b find v(xvco.b) at=0
meas tran park_c find v(xvco.c) at=0
echo "park_a = $&park_a"
echo "park_b = $&park_b"
echo "park_c = $&park_c"

* top of each unit's switch node over the last 15 ns, the lower of banks a and c
meas tran top_a0 max v(xvco.xba.m0) from=15n to=30n
meas tran top_c0 max v(xvco.xbc.m0) from=15n to=30n
meas tran top_a1 max v(xvco.xba.m1) from=15n to=30n
meas tran top_c1 max v(xvco.xbc.m1) from=15n to=30n
meas tran top_a2 max v(xvco.xba.m2) from=15n to=30n
meas tran top_c2 max v(xvco.xbc.m2) from=15n to=30n
meas tran top_a3 max v(xvco.xba.m3) from=15n to=30n
meas tran top_c3 max v(xvco.xbc.m3) from=15n to=30n
meas tran top_a4 max v(xvco.xba.m4) from=15n to=30n
meas tran top_c4 max v(xvco.xbc.m4) from=15n to=30n
let top0 = min(top_a0, top_c0)
let top1 = min(top_a1, top_c1)
let top2 = min(top_a2, top_c2)
let top3 = min(top_a3, top_c3)
let top4 = min(top_a4, top_c4)
echo "switch_top_0 = $&top0"
echo "switch_top_1 = $&top1"
echo "switch_top_2 = $&top2"
echo "switch_top_3 = $&top3"
echo "switch_top_4 = $&top4"
.endc
.end

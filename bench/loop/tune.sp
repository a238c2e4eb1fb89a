MIKAL loop bench: band and Vctrl for the target frequency
* Band by successive approximation at 0.9 V, then the nearer of that code and
* the next slower one, then Vctrl by a secant, and Kv over +-50 mV. The ring
* carries its loads in the loop. Run in the bench's run folder (see README.rst).

.param target = 1.2e9
* largest time step, the loop deck's, since the ring's frequency depends on it
.param tmax = 20e-12
* top of a settled switch node's swing, from banks.sp
.param top0 = 0.5
.param top1 = 0.5
.param top2 = 0.5
.param top3 = 0.5
.param top4 = 0.5

.include header.spice
.include cells.spice
.include ip/cp_dac.sp
.include ip/loop_filter.sp
.include ip/mikal_analog.sp
.include bench/lib/drivers.sp
.options method=trap klu xtrtol=7
.csparam target = {target}
.csparam tmax = {tmax}
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supply, control, band and park
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vpark parksrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpark parksrc park 2k

* ring with its loads in the loop
xvco vctrl b0 b1 b2 b3 b4 park ring vdd 0 vco
xdiv ring 0 0 0 vdd vdd div vdd 0 divider
xret ring div 0 vdd pha phb vdd 0 retimer
xout ring vdd clkout vdd 0 outbuf
cw_ring ring 0 12f
cload clkout 0 0.5p

* Node b is high while parked, so the off switch nodes of its bank start at the
* top of their swing, as they run. Band 0 has every unit off.
.ic v(xvco.xbb.m0)={top0} v(xvco.xbb.m1)={top1} v(xvco.xbb.m2)={top2}
+ v(xvco.xbb.m3)={top3} v(xvco.xbb.m4)={top4}

.control
save v(ring)
let code = 0
let trial = 0
let bit = 16
let f = 0
let fcode = 0
let fnext = 0
let v0 = 0.9
let v1 = 1.0
let f0 = 0
let f1 = 0

* Band by successive approximation on four periods from the fourth rising
* edge, within 0.1% of the settled frequency. The slowest bands at ss run
* near 0.48 GHz, where the eighth edge comes at about 18 ns.
repeat 5
  let const.trial = const.code + const.bit
  alter vb0 dc = supply * (const.trial - 2 * floor(const.trial / 2))
  alter vb1 dc = supply * (floor(const.trial / 2) - 2 * floor(const.trial / 4))
  alter vb2 dc = supply * (floor(const.trial / 4) - 2 * floor(const.trial / 8))
  alter vb3 dc = supply * (floor(const.trial / 8) - 2 * floor(const.trial / 16))
  alter vb4 dc = supply * floor(const.trial / 16)
  tran 2p 20n 0 $&tmax
  meas tran ta when v(ring)=$&half rise=4
  meas tran tb when v(ring)=$&half rise=8
  let const.f = 4 / (tb - ta)
  if const.f ge target
    let const.code = const.trial
  end
  let const.bit = const.bit / 2
end

* The nearer of that code and the next slower one, on eight periods from the
* eighth edge, which agree with twelve periods from the tenth within 50 ppm.
* Both run within 7% of the target, so 17 ns are enough from here on.
alter vb0 dc = supply * (const.code - 2 * floor(const.code / 2))
alter vb1 dc = supply * (floor(const.code / 2) - 2 * floor(const.code / 4))
alter vb2 dc = supply * (floor(const.code / 4) - 2 * floor(const.code / 8))
alter vb3 dc = supply * (floor(const.code / 8) - 2 * floor(const.code / 16))
alter vb4 dc = supply * floor(const.code / 16)
tran 2p 17n 0 $&tmax
meas tran ta when v(ring)=$&half rise=8
meas tran tb when v(ring)=$&half rise=16
let const.fcode = 8 / (tb - ta)
if const.code lt 31
  alter vb0 dc = supply * ((const.code + 1) - 2 * floor((const.code + 1) / 2))
  alter vb1 dc = supply * (floor((const.code + 1) / 2) - 2 * floor((const.code + 1) / 4))
  alter vb2 dc = supply * (floor((const.code + 1) / 4) - 2 * floor((const.code + 1) / 8))
  alter vb3 dc = supply * (floor((const.code + 1) / 8) - 2 * floor((const.code + 1) / 16))
  alter vb4 dc = supply * floor((const.code + 1) / 16)
  tran 2p 17n 0 $&tmax
  meas tran ta when v(ring)=$&half rise=8
  meas tran tb when v(ring)=$&half rise=16
  let const.fnext = 8 / (tb - ta)
  if abs(ln(const.fnext / target)) lt abs(ln(const.fcode / target))
    let const.code = const.code + 1
    let const.fcode = const.fnext
  end
  alter vb0 dc = supply * (const.code - 2 * floor(const.code / 2))
  alter vb1 dc = supply * (floor(const.code / 2) - 2 * floor(const.code / 4))
  alter vb2 dc = supply * (floor(const.code / 4) - 2 * floor(const.code / 8))
  alter vb3 dc = supply * (floor(const.code / 8) - 2 * floor(const.code / 16))
  alter vb4 dc = supply * floor(const.code / 16)
end

* Vctrl by a secant from 0.9 and 1.0 V
let const.f0 = const.fcode
alter vctrl dc = 1.0
tran 2p 17n 0 $&tmax
meas tran ta when v(ring)=$&half rise=8
meas tran tb when v(ring)=$&half rise=16
let const.f1 = 8 / (tb - ta)
repeat 2
  let const.trial = const.v1 + (target - const.f1) * (const.v1 - const.v0) / (const.f1 - const.f0)
  let const.v0 = const.v1
  let const.f0 = const.f1
  let const.v1 = const.trial
  alter vctrl dc = const.v1
  tran 2p 17n 0 $&tmax
  meas tran ta when v(ring)=$&half rise=8
  meas tran tb when v(ring)=$&half rise=16
  let const.f1 = 8 / (tb - ta)
end

* Kv over +-50 mV
alter vctrl dc = const.v1 + 0.05
tran 2p 17n 0 $&tmax
meas tran ta when v(ring)=$&half rise=8
meas tran tb when v(ring)=$&half rise=16
let const.f0 = 8 / (tb - ta)
alter vctrl dc = const.v1 - 0.05
tran 2p 17n 0 $&tmax
meas tran ta when v(ring)=$&half rise=8
meas tran tb when v(ring)=$&half rise=16
let const.fnext = 8 / (tb - ta)
setplot const
let kv = (f0 - fnext) / 0.1
echo "band = $&code"
echo "vctrl_preset_v = $&v1"
echo "f_preset_hz = $&f1"
echo "kv_hz_v = $&kv"
.endc
.end

MIKAL loop bench: reference placement from the divider's and retimer's start-up
* The ring, divider, retimer, detectors and loop logic of the loop deck, with
* Vctrl held at its preset and the same park and reset timing, and without
* pump, filter or bias. The second retimed edge lands where it lands in the
* loop, so the reference is placed to lead it by lead. Run in the bench's run
* folder (see README.rst).

.param vpreset = 0.9
.param band = 0
.param lead = 300e-12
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
.csparam lead = {lead}
.csparam tmax = {tmax}
.csparam half = {vdd/2}
.param band0 = {band - 2*floor(band/2)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band3 = {floor(band/8) - 2*floor(band/16)}
.param band4 = {floor(band/16)}

* supplies and Vctrl
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vctrl vctrl 0 {vpreset}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}

* reference and controls as in the loop deck, the reference at 52 ns
vref refsrc 0 pulse(0 {vdd} 52n 40p 40p 9.96n 20n)
rref refsrc ref 2k
vpark parksrc 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rpark parksrc park 2k
vrst rstsrc 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
rrst rstsrc rst 2k

* the blocks and routes of mikal_analog that set the edges
xvco vctrl b0 b1 b2 b3 b4 park ring vdda 0 vco
xdiv ring p0 p1 p2 p3 rst div vdda 0 divider
xret ring div swap rst pha phb vdda 0 retimer
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdda 0 pfd
xout ring vdda clkout vdda 0 outbuf
cw_ring ring 0 12f
cw_div div 0 5f
cw_pha pha 0 4f
cw_phb phb 0 4f
cload clkout 0 0.5p

* loop logic
.include bench/loop/logic.sp

* off band units' switch nodes of bank b at their running level
.ic v(xvco.xbb.m0)={top0*(1-band0)} v(xvco.xbb.m1)={top1*(1-band1)} v(xvco.xbb.m2)={top2*(1-band2)}
+ v(xvco.xbb.m3)={top3*(1-band3)} v(xvco.xbb.m4)={top4*(1-band4)}

.control
save v(ref) v(pha) v(phb)
tran 2p 80n 0 $&tmax
meas tran ta when v(pha)=$&half rise=2
meas tran tb when v(phb)=$&half rise=2
meas tran tr when v(ref)=$&half rise=1
let tref = min(ta, tb) - 20e-9 - lead - (tr - 52.02e-9)
let ref_delay = tr - 52.02e-9
echo "second_edge_a_s = $&ta"
echo "second_edge_b_s = $&tb"
echo "ref_delay_s = $&ref_delay"
echo "tref_s = $&tref"
.endc
.end

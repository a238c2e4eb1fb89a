MIKAL loop bench: the transistor loop at 1.2 GHz, N = 24, from a phase step
* Every analog block as transistors and the loop logic in d_cosim, from preset
* band, trim and Vctrl. The reference leads the second retimed edge by the
* step, and the pump is unmuted 2 ns before that reference edge, so the run is
* a phase step from lock. Run in the bench's run folder (see README.rst).

.param vpreset = 0.9
.param band = 0
.param trim = 0
* first reference edge, end of the run and start of the power window
.param tref = 60e-9
.param tstop = 700e-9
.param tpower = 500e-9
* largest time step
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
.csparam tstop = {tstop}
.csparam tpower = {tpower}
.csparam tmax = {tmax}
.csparam supply = {vdd}
.param band0 = {band - 2*floor(band/2)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band3 = {floor(band/8) - 2*floor(band/16)}
.param band4 = {floor(band/16)}
.param trim0 = {trim - 2*floor(trim/2)}
.param trim1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim2 = {floor(trim/4) - 2*floor(trim/8)}
.param trim3 = {floor(trim/8) - 2*floor(trim/16)}
.param trim4 = {floor(trim/16)}

* supplies, band and trim
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vt4 t4 0 {vdd*trim4}

* Reference and controls with a logic cell's output resistance. The op-amp
* leaves its preset with a glitch of about 0.4 V that lasts 20 ns, so the ring
* stays parked and the divider in reset until that has passed.
vref refsrc 0 pulse(0 {vdd} {tref} 40p 40p 9.96n 20n)
rref refsrc ref 2k
vpark parksrc 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rpark parksrc park 2k
vrst rstsrc 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
rrst rstsrc rst 2k
vmute mutesrc 0 pwl(0 {vdd} {tref+18n} {vdd} {tref+18.05n} 0)
rmute mutesrc mute 2k

* analog
xana ref vdda park vdda b0 b1 b2 b3 b4
+ t0 t1 t2 t3 t4 0 0 p0 p1 p2 p3 swap
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mute rst 0 0 0 clkout pha phb late vctrl vdda 0 mikal_analog
cload clkout 0 0.5p

* loop logic
.include bench/loop/logic.sp

* Vctrl preset on the integrator's output, C1's plate and the post filter, and
* the summing node at mid-supply
.ic v(xana.xflt.out)={vpreset} v(xana.xflt.nz)={vpreset} v(vctrl)={vpreset} v(xana.xflt.sum)={vdd/2}
* off band units' switch nodes of bank b at their running level
.ic v(xana.xvco.xbb.m0)={top0*(1-band0)} v(xana.xvco.xbb.m1)={top1*(1-band1)}
+ v(xana.xvco.xbb.m2)={top2*(1-band2)} v(xana.xvco.xbb.m3)={top3*(1-band3)}
+ v(xana.xvco.xbb.m4)={top4*(1-band4)}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(pha) v(phb) v(vctrl) i(vdda)
tran 2p $&tstop 0 $&tmax
meas tran iavg avg i(vdda) from=$&tpower to=$&tstop
let power = -iavg * supply * 1e3
echo "power_mw = $&power"
wrdata loop.txt v(ref) v(pha) v(phb) v(vctrl)
rusage all
.endc
.end

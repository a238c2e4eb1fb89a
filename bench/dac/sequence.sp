DAC bench: N = 23.25 with the DAC on, then off, then N = 16.5 with it on, in one transient
* Run from the corner's folder, which holds corner.sp (kit, cells, IP and the logic's library).
.include corner.sp

* settings
.param trim = 16
.param fref = 50e6
.param nint_a = 23
.param frac_a = 16384
.param nint_b = 16
.param frac_b = 32768
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}
.param period_a = {1 / ((nint_a + frac_a / 65536) * fref)}
.param period_b = {1 / ((nint_b + frac_b / 65536) * fref)}

* run timing
* Reference cycle 0 is not judged. Cycles first_on to first_off - 1 run with the
* DAC on, from first_off the DAC is off, and from first_b N is nint_b + frac_b,
* with the DAC on again. Each setting is judged on four cycles. The first
* reference edge sits 0.4 ring periods ahead of the first retimed edge at tt.
* Ring edge ring_edges_a clocks out divider cycle first_b - 1, the last at
* nint_a, when the divider starts from reset on ring edge 14 (as at tt).
.param tref = 15.09e-9
.param tref_period = {1 / fref}
.param first_on = 1
.param first_off = 5
.param first_b = 10
.param cycles = 4
.param ring_edges_a = 223
.param steps = 10
.param t_dac_off = {tref + (first_off - 1.25) * tref_period}
.param t_change = {tref + (first_b - 1.6) * tref_period}
.param t_switch = {0.2e-9 + (ring_edges_a - 1) * period_a}
.param tstop = {tref + (first_b + cycles + 0.05) * tref_period}
.param tmax = {period_a / steps}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam tref = {tref}
.csparam tref_period = {tref_period}
.csparam first_on = {first_on}
.csparam first_off = {first_off}
.csparam first_b = {first_b}
.csparam cycles = {cycles}

* supplies
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* Clock in place of the ring: ring_edges_a rising edges at nint_a + frac_a, then
* the ring period of nint_b + frac_b from the edge that clocks out the first
* divider cycle at the new modulus, so the divider's phase carries over. A sine
* sets no breakpoints, and the bench buffers square it.
bclk clksrc 0 v = vdd * (0.5 - 0.5 * cos(2 * pi * (time < t_switch
+ ? 0.25 + (time - 0.2e-9) / period_a : ring_edges_a - 0.75 + (time - t_switch) / period_b)))
xclk clksrc clkmid vddb 0 bench_buf
xclk2 clkmid ring vddb 0 bench_buf m=4

* reference and resets
vref refsrc 0 pulse(0 {vdd} {tref} 40p 40p 9.96n {tref_period})
rref refsrc ref 2k
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rrst rstsrc rst 2k
vmute mutesrc 0 0
rmute mutesrc mute 2k

* The filter starts in reset, so the integrator holds its summing node at Vr
* from the first cycle. Without it the operating point can leave the op-amp
* railed, with the pump output near a rail.
vfrst frstsrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rfrst frstsrc frst 2k

* trim code
vtrim0 trim0 0 {vdd * bit(trim, 0)}
vtrim1 trim1 0 {vdd * bit(trim, 1)}
vtrim2 trim2 0 {vdd * bit(trim, 2)}
vtrim3 trim3 0 {vdd * bit(trim, 3)}
vtrim4 trim4 0 {vdd * bit(trim, 4)}

* blocks as in mikal_analog, with an ammeter between pump and filter
xbias vdda 0 0 trim0 trim1 trim2 trim3 trim4 vbn vbp ibop ibdump vr vdda 0 bias
xdiv ring p0 p1 p2 p3 rst div vdda 0 divider
xret ring div swap rst pha phb vdda 0 retimer
xout ring vdda clkout vdda 0 outbuf
cload clkout 0 0.5p
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdda 0 pfd
xdac upa upa_b dna dna_b upb upb_b dnb dnb_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mute pump dump vbn vbp vdda 0 cp_dac
vamm pump icp 0
xflt icp vr frst 0 0 vctrl dump ibop ibdump vdda 0 loop_filter
cw_ring ring 0 12f
cw_div div 0 5f
cw_pha pha 0 4f
cw_phb phb 0 4f
cw_pump pump 0 10f

* Loop settings, as logic levels. The selects follow dac at the next loop
* clock, so it falls just before the window of cycle first_off - 1, the last
* with the DAC on. N and dac change after the loop clock of cycle first_b - 2.
* P follows nint at once and the divider loads it on its next edge, so cycle
* first_b - 1 still ends at nint_a and cycle first_b is the first at nint_b.
vdac dac 0 pwl(0 1 {t_dac_off} 1 {t_dac_off + 50p} 0 {t_change} 0 {t_change + 50p} 1)
vnint0 nint0 0 pwl(0 {bit(nint_a, 0)} {t_change} {bit(nint_a, 0)} {t_change + 50p} {bit(nint_b, 0)})
vnint1 nint1 0 pwl(0 {bit(nint_a, 1)} {t_change} {bit(nint_a, 1)} {t_change + 50p} {bit(nint_b, 1)})
vnint2 nint2 0 pwl(0 {bit(nint_a, 2)} {t_change} {bit(nint_a, 2)} {t_change + 50p} {bit(nint_b, 2)})
vnint3 nint3 0 pwl(0 {bit(nint_a, 3)} {t_change} {bit(nint_a, 3)} {t_change + 50p} {bit(nint_b, 3)})
vnint4 nint4 0 pwl(0 {bit(nint_a, 4)} {t_change} {bit(nint_a, 4)} {t_change + 50p} {bit(nint_b, 4)})
vfrac0 frac0 0 pwl(0 {bit(frac_a, 0)} {t_change} {bit(frac_a, 0)} {t_change + 50p} {bit(frac_b, 0)})
vfrac1 frac1 0 pwl(0 {bit(frac_a, 1)} {t_change} {bit(frac_a, 1)} {t_change + 50p} {bit(frac_b, 1)})
vfrac2 frac2 0 pwl(0 {bit(frac_a, 2)} {t_change} {bit(frac_a, 2)} {t_change + 50p} {bit(frac_b, 2)})
vfrac3 frac3 0 pwl(0 {bit(frac_a, 3)} {t_change} {bit(frac_a, 3)} {t_change + 50p} {bit(frac_b, 3)})
vfrac4 frac4 0 pwl(0 {bit(frac_a, 4)} {t_change} {bit(frac_a, 4)} {t_change + 50p} {bit(frac_b, 4)})
vfrac5 frac5 0 pwl(0 {bit(frac_a, 5)} {t_change} {bit(frac_a, 5)} {t_change + 50p} {bit(frac_b, 5)})
vfrac6 frac6 0 pwl(0 {bit(frac_a, 6)} {t_change} {bit(frac_a, 6)} {t_change + 50p} {bit(frac_b, 6)})
vfrac7 frac7 0 pwl(0 {bit(frac_a, 7)} {t_change} {bit(frac_a, 7)} {t_change + 50p} {bit(frac_b, 7)})
vfrac8 frac8 0 pwl(0 {bit(frac_a, 8)} {t_change} {bit(frac_a, 8)} {t_change + 50p} {bit(frac_b, 8)})
vfrac9 frac9 0 pwl(0 {bit(frac_a, 9)} {t_change} {bit(frac_a, 9)} {t_change + 50p} {bit(frac_b, 9)})
vfrac10 frac10 0 pwl(0 {bit(frac_a, 10)} {t_change} {bit(frac_a, 10)} {t_change + 50p} {bit(frac_b, 10)})
vfrac11 frac11 0 pwl(0 {bit(frac_a, 11)} {t_change} {bit(frac_a, 11)} {t_change + 50p} {bit(frac_b, 11)})
vfrac12 frac12 0 pwl(0 {bit(frac_a, 12)} {t_change} {bit(frac_a, 12)} {t_change + 50p} {bit(frac_b, 12)})
vfrac13 frac13 0 pwl(0 {bit(frac_a, 13)} {t_change} {bit(frac_a, 13)} {t_change + 50p} {bit(frac_b, 13)})
vfrac14 frac14 0 pwl(0 {bit(frac_a, 14)} {t_change} {bit(frac_a, 14)} {t_change + 50p} {bit(frac_b, 14)})
vfrac15 frac15 0 pwl(0 {bit(frac_a, 15)} {t_change} {bit(frac_a, 15)} {t_change + 50p} {bit(frac_b, 15)})
von on 0 1

* loop logic in d_cosim, its inputs through logic cell inputs on vddb
xpha pha pha_in vddb 0 bench_buf
xphb phb phb_in vddb 0 bench_buf
vrstn rstnsrc 0 pwl(0 0 10n 0 10.05n {vdd})
ain [pha_in phb_in rstnsrc] [pha_d phb_d rstn_d] to_logic
aset [frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ nint4 nint3 nint2 nint1 nint0 on on dac]
+ [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d] settings
aloop [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d rstn_d phb_d pha_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d] mikal_logic
aout [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d]
+ [sel15_l sel14_l sel13_l sel12_l sel11_l sel10_l sel9_l sel8_l sel7_l sel6_l sel5_l sel4_l
+ sel3_l sel2_l sel1_l sel0_l swap_l p3_l p2_l p1_l p0_l] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model settings adc_bridge(in_low=0.5 in_high=0.5)

* logic outputs through a logic cell's output resistance
rsel0 sel0_l sel0 2k
rsel1 sel1_l sel1 2k
rsel2 sel2_l sel2 2k
rsel3 sel3_l sel3 2k
rsel4 sel4_l sel4 2k
rsel5 sel5_l sel5 2k
rsel6 sel6_l sel6 2k
rsel7 sel7_l sel7 2k
rsel8 sel8_l sel8 2k
rsel9 sel9_l sel9 2k
rsel10 sel10_l sel10 2k
rsel11 sel11_l sel11 2k
rsel12 sel12_l sel12 2k
rsel13 sel13_l sel13 2k
rsel14 sel14_l sel14 2k
rsel15 sel15_l sel15 2k
rswap swap_l swap 2k
rp0 p0_l p0 2k
rp1 p1_l p1 2k
rp2 p2_l p2 2k
rp3 p3_l p3 2k

.control
set wr_singlescale
set wr_vecnames
save v(vr) v(ref) v(pha) v(phb) v(div) v(ring) i(vamm) v(swap) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
tran 2p $&tstop 0 $&tmax
rusage all
let vr_start = v(vr)[0]
echo "vr_start_v = $&vr_start"
echo "tref_s = $&tref"
echo "tref_period_s = $&tref_period"
echo "first_on = $&first_on"
echo "first_off = $&first_off"
echo "first_b = $&first_b"
echo "cycles = $&cycles"
wrdata sequence.txt v(ref) v(pha) v(phb) v(div) v(ring) i(vamm) v(swap) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.endc
.end

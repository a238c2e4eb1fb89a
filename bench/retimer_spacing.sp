retimer spacing bench: pha to phb spacing and edge count in the loop's own surroundings

* The ring's output stage clocks the retimer and the divider, which runs at a
* static modulus. pha and phb drive the detectors, whose outputs carry the
* sixteen units' switch gates as 115 fF each, and a logic input. Each
* frequency runs alone: 1.2 GHz at N = 24 and 1.1625 GHz, the ring frequency
* of N = 23.25, at N = 23.
.param fvco = 1.2g
.param ndiv = 24
.param tper = {1/fvco}
.param tcycle = {ndiv*tper}
.param tedge = 30p
.param tref0 = 2n
.param trel = {tref0 + 0.4n}
.param cycles = 5
.param judged = 3
.param tstop = {trel + cycles*tcycle}
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

.csparam tper = {tper}
.csparam tcycle = {tcycle}
.csparam trel = {trel}
.csparam cycles = {cycles}
.csparam judged = {judged}
.csparam tstop = {tstop}

.include $ROOT/ip/vco.sp
.include $ROOT/ip/divider.sp
.include $ROOT/ip/pfd.sp
.include $ROOT/ip/outbuf.sp
.include $ROOT/bench/lib/retimer_drivers.sp

vdd vdd 0 {vdd}

* clean ring clock through the ring's output inverter
vclk clk_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tper/2 - tedge} {tper})
xo2 clk_src ring vdd 0 vco_inv wn=3 wp=9
cw_ring ring 0 12f

* ring loads: divider at a static modulus and the output buffer
vp0 p0 0 {vdd*bit(ndiv - 16, 0)}
vp1 p1 0 {vdd*bit(ndiv - 16, 1)}
vp2 p2 0 {vdd*bit(ndiv - 16, 2)}
vp3 p3 0 {vdd*bit(ndiv - 16, 3)}
xdiv ring p0 p1 p2 p3 rst div vdd 0 divider
cw_div div 0 5f
xout ring vdd clkout vdd 0 outbuf
cload clkout 0 0.5p

* reference, and reset released after a reference edge. swap stays 0 for two
* cycles and then alternates, moved mid-way through each cycle as the logic
* moves it after the loop clock.
vref ref_src 0 pulse(0 {vdd} {tref0} 40p 40p {tcycle/2} {tcycle})
xrf1 ref_src ref_b vdd 0 bench_inv
xrf2 ref_b ref vdd 0 bench_inv
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 40p} 0)
xrs1 rst_src rst_b vdd 0 bench_inv
xrs2 rst_b rst vdd 0 bench_inv
vswap swap_src 0 pulse(0 {vdd} {trel + 1.5*tcycle} 40p 40p {tcycle - 40p} {2*tcycle})
xsw1 swap_src swap_b vdd 0 bench_inv
xsw2 swap_b swap vdd 0 bench_inv

xdut ring div swap rst pha phb vdd 0 retimer

* pha and phb loads as in mikal_analog
cw_pha pha 0 4f
cw_phb phb 0 4f
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd 0 pfd
cupa upa 0 115f
cupa_b upa_b 0 115f
cdna dna 0 115f
cdna_b dna_b 0 115f
cupb upb 0 115f
cupb_b upb_b 0 115f
cdnb dnb 0 115f
cdnb_b dnb_b 0 115f
xlga pha lga vdd 0 bench_inv
xlgb phb lgb vdd 0 bench_inv

.options method=trap
.tran {tper/50} {tstop} 0 {tper/50}

.control
let edge_faults = 0
let spacing_err = 0
let run_index = 0
while run_index lt 2
  if run_index eq 1
    alterparam fvco = 1.1625g
    alterparam ndiv = 23
    reset
  end
  run

  let vd = vecmax(v(vdd))
  let half = vd/2
  let low = 0.2*vd
  let high = 0.8*vd
  let npts = length(time)
  let t_prev = time[0,npts-2]
  let t_next = time[1,npts-1]
  let dt = t_next - t_prev

  * crossing markers and interpolated mid-swing rising crossings
  let a_prev = v(pha)[0,npts-2]
  let a_next = v(pha)[1,npts-1]
  let b_prev = v(phb)[0,npts-2]
  let b_next = v(phb)[1,npts-1]
  let d_prev = v(div)[0,npts-2]
  let d_next = v(div)[1,npts-1]
  let ra_low = (a_next gt low)*(a_prev le low)
  let ra_high = (a_next gt high)*(a_prev le high)
  let fa_low = (a_next le low)*(a_prev gt low)
  let fa_high = (a_next le high)*(a_prev gt high)
  let rb_low = (b_next gt low)*(b_prev le low)
  let rb_high = (b_next gt high)*(b_prev le high)
  let fb_low = (b_next le low)*(b_prev gt low)
  let fb_high = (b_next le high)*(b_prev gt high)
  let ra_half = (a_next gt half)*(a_prev le half)
  let ta_half = t_prev + (half - a_prev)*dt/(a_next - a_prev + 1 - ra_half)
  let rb_half = (b_next gt half)*(b_prev le half)
  let tb_half = t_prev + (half - b_prev)*dt/(b_next - b_prev + 1 - rb_half)
  let rd_half = (d_next gt half)*(d_prev le half)
  let td_half = t_prev + (half - d_prev)*dt/(d_next - d_prev + 1 - rd_half)

  * Each judged divider edge must give one clean pulse on each output within
  * the cycle that it starts, the two rising edges a ring period apart.
  let faults = 0
  let spacing_min = 100
  let spacing_max = 0
  let latency_min = 100
  let latency_max = 0
  let tper_run = tper
  let tcycle_run = tcycle
  let first = cycles - judged
  let marks = rd_half*(t_next gt trel)
  let t_divs = td_half*marks + 1 - marks
  let k = 0
  while k lt judged
    let from = trel + (first + k - 0.5)*tcycle_run
    let found = (t_next gt from)*(t_next le from + tcycle_run)*marks
    if mean(found)*(npts - 1) lt 0.5
      let faults = faults + 1
    else
      let t_div = vecmin(t_divs*found + 1 - found)
      let win = (t_next gt t_div)*(t_next le t_div + tcycle_run)
      let edges_a = mean((ra_low + ra_high + fa_low + fa_high)*win)*(npts - 1)
      let edges_b = mean((rb_low + rb_high + fb_low + fb_high)*win)*(npts - 1)
      if abs(edges_a - 4) gt 0.5 or abs(edges_b - 4) gt 0.5
        let faults = faults + 1
      else
        let mark = ra_half*win
        let t_pha = vecmin(ta_half*mark + 1 - mark)
        let mark = rb_half*win
        let t_phb = vecmin(tb_half*mark + 1 - mark)
        let spacing = abs(t_phb - t_pha)/tper_run
        let t_early = (t_pha lt t_phb)*t_pha + (t_pha ge t_phb)*t_phb
        let latency = (t_early - t_div)/tper_run
        let spacing_min = (spacing lt spacing_min)*spacing + (spacing ge spacing_min)*spacing_min
        let spacing_max = (spacing gt spacing_max)*spacing + (spacing le spacing_max)*spacing_max
        let latency_min = (latency lt latency_min)*latency + (latency ge latency_min)*latency_min
        let latency_max = (latency gt latency_max)*latency + (latency le latency_max)*latency_max
        let err = abs(spacing - 1)
        let spacing_err = (err gt spacing_err)*err + (err le spacing_err)*spacing_err
        echo "cycle $&k divider edge $&t_div pha $&t_pha phb $&t_phb spacing $&spacing periods"
      end
    end
    let k = k + 1
  end
  let edge_faults = edge_faults + faults

  * clock phases inside the block over the last two ring periods
  let g_prev = v(ring)[0,npts-2]
  let g_next = v(ring)[1,npts-1]
  let c_prev = v(xdut.ck)[0,npts-2]
  let c_next = v(xdut.ck)[1,npts-1]
  let cb_prev = v(xdut.ckb)[0,npts-2]
  let cb_next = v(xdut.ckb)[1,npts-1]
  let rg_half = (g_next gt half)*(g_prev le half)
  let tg_half = t_prev + (half - g_prev)*dt/(g_next - g_prev + 1 - rg_half)
  let rc_half = (c_next gt half)*(c_prev le half)
  let tc_half = t_prev + (half - c_prev)*dt/(c_next - c_prev + 1 - rc_half)
  let fcb_half = (cb_next le half)*(cb_prev gt half)
  let tcb_half = t_prev + (half - cb_prev)*dt/(cb_next - cb_prev - 1 + fcb_half)
  let mark = rg_half*(t_next gt tstop - 2.5*tper_run)
  let t_ring = vecmin(tg_half*mark + 1 - mark)
  let mark = rc_half*(t_next gt t_ring)
  let t_ck = vecmin(tc_half*mark + 1 - mark)
  let mark = fcb_half*(t_next gt t_ring)
  let t_ckb = vecmin(tcb_half*mark + 1 - mark)
  let span = (t_next gt t_ring)*(t_next le t_ring + tper_run)
  let ck_delay = (t_ck - t_ring)*1e12
  let ckb_skew = (t_ckb - t_ck)*1e12
  let ck_top = vecmax(c_next*span)

  if run_index eq 0
    echo "ck_delay_ps_1g2 = $&ck_delay"
    echo "ckb_skew_ps_1g2 = $&ckb_skew"
    echo "ck_top_v_1g2 = $&ck_top"
    echo "edge_faults_1g2 = $&faults"
    if spacing_max gt 0
      echo "spacing_min_1g2 = $&spacing_min"
      echo "spacing_max_1g2 = $&spacing_max"
      echo "latency_min_1g2 = $&latency_min"
      echo "latency_max_1g2 = $&latency_max"
    end
  else
    echo "edge_faults_1g1625 = $&faults"
    if spacing_max gt 0
      echo "spacing_min_1g1625 = $&spacing_min"
      echo "spacing_max_1g1625 = $&spacing_max"
      echo "latency_min_1g1625 = $&latency_min"
      echo "latency_max_1g1625 = $&latency_max"
    end
  end
  let run_index = run_index + 1
end

* a run with no clean pulse has no spacing to judge
if edge_faults lt 2*judged
  echo "spacing_err_periods = $&spacing_err"
end
echo "edge_faults = $&edge_faults"
set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
echo "cpu_s = $&cpu_s"
.endc
.end

retimer bench: divider phase swept across one ring period, swap toggled every reference period

* ring, reference and sweep
.param fvco = 1.2g
.param tref = 20n
.param ndiv = {floor(tref*fvco + 0.5)}
.param nph = 40
.param wdiv = 2
.param duty = 0.5
.param tper = {1/fvco}
.param tdiv = {ndiv*tper + tper/nph}
.param tedge = 40p
.param trel = {6*tper}
.param tfirst = {12*tper}
.param treset = {tfirst + nph*tdiv + 4.5*tper}
.param tstop = {tfirst + nph*tdiv + 8*tper}

.csparam tper = {tper}
.csparam tdiv = {tdiv}
.csparam tfirst = {tfirst}
.csparam treset = {treset}
.csparam nph = {nph}

.include $ROOT/bench/lib/retimer_drivers.sp

* supplies
vdd vdd 0 {vdd}
vdut vddr 0 {vdd}

* ring clock and divider, same driver and load so the phases line up at the pins
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tper - tedge} {tper})
xclk clk_src vco_drive vdd 0 bench_drive
vsense vco_drive vco 0
vdiv div_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {wdiv*tper - tedge} {tdiv})
xdiv div_src div vdd 0 bench_drive

* swap mid-way between divider pulses, reset at start and once at the end
vswap swap_src 0 pulse({vdd} 0 {tfirst + tdiv/2} {tedge} {tedge} {tdiv - tedge} {2*tdiv})
xsw1 swap_src swap_b vdd 0 bench_inv
xsw2 swap_b swap vdd 0 bench_inv
vrst rst_src 0 pulse({vdd} 0 {trel} {tedge} {tedge} {treset - trel} {2*tstop})
xrs1 rst_src rst_b vdd 0 bench_inv
xrs2 rst_b rst vdd 0 bench_inv

xdut vco div swap rst pha phb vddr 0 retimer
xla pha vdd 0 bench_load
xlb phb vdd 0 bench_load

.options method=trap
.tran {tper/50} {tstop} 0 {tper/50}

.control
run

let vd = vecmax(v(vdd))
let half = vd/2
let low = 0.2*vd
let high = 0.8*vd

* sample pairs
let npts = length(time)
let t_prev = time[0,npts-2]
let t_next = time[1,npts-1]
let dt = t_next - t_prev

* crossing markers, one a sample pair
let a_prev = v(pha)[0,npts-2]
let a_next = v(pha)[1,npts-1]
let b_prev = v(phb)[0,npts-2]
let b_next = v(phb)[1,npts-1]
let ra_low = (a_next gt low)*(a_prev le low)
let ra_high = (a_next gt high)*(a_prev le high)
let fa_low = (a_next le low)*(a_prev gt low)
let fa_high = (a_next le high)*(a_prev gt high)
let rb_low = (b_next gt low)*(b_prev le low)
let rb_high = (b_next gt high)*(b_prev le high)
let fb_low = (b_next le low)*(b_prev gt low)
let fb_high = (b_next le high)*(b_prev gt high)

* interpolated mid-swing rising crossings
let ra_half = (a_next gt half)*(a_prev le half)
let ta_half = t_prev + (half - a_prev)*dt/(a_next - a_prev + 1 - ra_half)
let rb_half = (b_next gt half)*(b_prev le half)
let tb_half = t_prev + (half - b_prev)*dt/(b_next - b_prev + 1 - rb_half)
let d_prev = v(div)[0,npts-2]
let d_next = v(div)[1,npts-1]
let rd_half = (d_next gt half)*(d_prev le half)
let td_half = t_prev + (half - d_prev)*dt/(d_next - d_prev + 1 - rd_half)
let v_prev = v(vco)[0,npts-2]
let v_next = v(vco)[1,npts-1]
let rv_half = (v_next gt half)*(v_prev le half)
let tv_half = t_prev + (half - v_prev)*dt/(v_next - v_prev + 1 - rv_half)
let s_next = v(swap)[1,npts-1]

let faults = 0
let spacing_worst = 0
let latency_max = 0
let latency_min = 100
let delay_a = 0
let delay_b = 0
let count_a = 0
let count_b = 0

* one window a divider pulse. A clean pulse crosses 20% and 80% of the
* supply once each way on both outputs, with the e0 edge on the output
* that swap selects and the e1 edge within a quarter period of one period later.
let k = 0
while k lt nph
  let start = tfirst + k*tdiv - tper/4
  let stop = start + tdiv
  let win = (t_next ge start)*(t_next lt stop)
  let nwin = length(win)
  let edges = mean(ra_low*win) + mean(ra_high*win) + mean(fa_low*win) + mean(fa_high*win)
  let edges = (edges + mean(rb_low*win) + mean(rb_high*win) + mean(fb_low*win) + mean(fb_high*win))*nwin
  let rising = (mean(ra_high*win) + mean(rb_high*win))*nwin
  let clean = (abs(edges - 8) lt 0.5)*(abs(rising - 2) lt 0.5)*(mean(rd_half*win)*nwin gt 0.5)
  if clean
    let mark = rd_half*win
    let t_div = vecmin(td_half*mark + 1 - mark)
    let mark = ra_half*win
    let t_pha = vecmin(ta_half*mark + 1 - mark)
    let mark = rb_half*win
    let t_phb = vecmin(tb_half*mark + 1 - mark)
    let head = (t_next ge start)*(t_next lt start + tdiv/4)
    let swapped = vecmax(s_next*head) gt half
    if swapped
      let t_early = t_phb
      let t_late = t_pha
    else
      let t_early = t_pha
      let t_late = t_phb
    end
    let spacing = abs(t_late - t_early - tper)
    if spacing gt tper/4
      let faults = faults + 1
    end
    if spacing gt spacing_worst
      let spacing_worst = spacing
    end
    let latency = (t_early - t_div)/tper
    if latency gt latency_max
      let latency_max = latency
    end
    if latency lt latency_min
      let latency_min = latency
    end
    let mark = rv_half*(t_next gt t_early - tper)*(t_next le t_early)
    let t_clock = vecmin(tv_half*mark + 1 - mark)
    if swapped
      let delay_b = delay_b + t_early - t_clock
      let count_b = count_b + 1
    else
      let delay_a = delay_a + t_early - t_clock
      let count_a = count_a + 1
    end
  else
    let faults = faults + 1
  end
  let k = k + 1
end

* reset while a pulse is out
let before = (t_next gt treset - 0.1n)*(t_next le treset)
let after = (t_next gt treset + 1n)*(t_next le treset + 1.5n)
let out_before = vecmax(a_next*before) + vecmax(b_next*before)
let out_after = vecmax(a_next*after) + vecmax(b_next*after)
let reset_ok = (out_before gt high)*(out_after lt low)

* averages over the sweep
let t_end = tfirst + nph*tdiv
let span = (t_next gt tfirst)*(t_next le t_end)
let i_dut = (i(vdut)[0,npts-2] + i(vdut)[1,npts-1])/2
let i_vco = abs(i(vsense)[0,npts-2] + i(vsense)[1,npts-1])/2
let power_mw = -mean(i_dut*dt*span)/mean(dt*span)*vd*1e3
let vco_cin_ff = mean(i_vco*dt*span)/mean(dt*span)*tper/(2*vd)*1e15

let edge_faults = faults
let spacing_err_ps = spacing_worst*1e12
let latency_periods = latency_max
let latency_min_periods = latency_min
set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9

* figures that need clean pulses of both swap states are left out without them
echo "edge_faults = $&edge_faults"
if count_a*count_b gt 0
  let path_mismatch_ps = abs(delay_a/count_a - delay_b/count_b)*1e12
  let clock_to_out_ps = 0.5*(delay_a/count_a + delay_b/count_b)*1e12
  echo "spacing_err_ps = $&spacing_err_ps"
  echo "path_mismatch_ps = $&path_mismatch_ps"
  echo "clock_to_out_ps = $&clock_to_out_ps"
  echo "latency_periods = $&latency_periods"
  echo "latency_min_periods = $&latency_min_periods"
end
echo "reset_ok = $&reset_ok"
echo "power_mw = $&power_mw"
echo "vco_cin_ff = $&vco_cin_ff"
echo "cpu_s = $&cpu_s"
.endc
.end

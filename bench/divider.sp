divider: moduli 16 to 24, modulus patterns, reset, latency, power and clock load

.param fclk=1.6e9
.param flow=0.6e9
.param fpower=1.2e9
.param per={1/fclk}
.param trel={(floor(5n*fclk) + 0.3)*per}
.csparam fclk={fclk}
.csparam flow={flow}
.csparam fpower={fpower}
.csparam vsup={vdd}

.subckt tb_inv a y vdd vss wn=0.64 wp=1.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv

* supplies, split so that the divider and the clock driver can be measured
vdd vdd 0 {vdd}
vdut vdddut 0 {vdd}
vck vddck 0 {vdd}
vckref vddref 0 {vdd}

* clock from a ring-buffer-sized inverter; an unloaded twin gives the clock load
vclk clkin 0 pulse(0 {vdd} {0.5*per} 30p 30p {0.5*per-30p} {per})
xck clkin clk vddck 0 tb_inv wn=2 wp=4
xckref clkin clkref vddref 0 tb_inv wn=2 wp=4

* reset, released 0.3 clk periods after a rising clk edge
vrst rstin 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xrst rstin rst vdd 0 tb_inv

xdut clk p0 p1 p2 p3 rst out vdddut 0 divider
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* P sequencer: steps 5 ns after each rising edge of out, as the loop logic would
* count 0 to 8 gives P = 8 down to 0, 9 to 13 the pattern 7 7 7 8 7, 14 to 17 the pattern 0 1 0 1.
vrun run 0 1
abridge [out rst run] [outd rstd rund] tb_adc
.model tb_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
adelay outd outlate tb_delay
.model tb_delay d_buffer(rise_delay=5n fall_delay=5n input_load=0)
ainv rstd rstn tb_not
.model tb_not d_inverter(rise_delay=1p fall_delay=1p input_load=0)
* The reset term clears the step line, which otherwise keeps its last state into the next run.
agate [outlate rund rstn] step tb_and
.model tb_and d_and(rise_delay=1p fall_delay=1p input_load=0)
aone [run] [one] tb_adc
ac0 one step null rstd c0 c0n tb_tff
ac1 one c0n null rstd c1 c1n tb_tff
ac2 one c1n null rstd c2 c2n tb_tff
ac3 one c2n null rstd c3 c3n tb_tff
ac4 one c3n null rstd c4 c4n tb_tff
.model tb_tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
adac [c0 c1 c2 c3 c4] [a0 a1 a2 a3 a4] tb_dac
.model tb_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bcount count 0 v = floor(v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 0.5)
bcode code 0 v = v(count) < 8.5 ? 8 - v(count) :
+ v(count) < 13.5 ? (abs(v(count) - 12) < 0.5 ? 8 : 7) :
+ v(count) < 17.5 ? (abs(v(count) - 2*floor(v(count)/2)) < 0.5 ? 0 : 1) : 0
bin0 pin0 0 v = {vdd}*(1 - (floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25)))
bin1 pin1 0 v = {vdd}*(1 - (floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125)))
bin2 pin2 0 v = {vdd}*(1 - (floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625)))
bin3 pin3 0 v = {vdd}*(1 - floor(v(code)/8 + 0.0625))
xdrv0 pin0 p0 vdd 0 tb_inv
xdrv1 pin1 p1 vdd 0 tb_inv
xdrv2 pin2 p2 vdd 0 tb_inv
xdrv3 pin3 p3 vdd 0 tb_inv

* Keep the analog truncation tolerance that the bridges would cut to 1; they only
* time the sequencer, which has nanoseconds of slack.
.option method=trap xtrtol=7
.save v(out) v(clk) v(rst) v(p0) v(p1) v(p2) v(p3) v(xdut.cki) i(vdut) i(vck) i(vckref)

.control
compose sequence values 8 7 6 5 4 3 2 1 0 7 7 7 8 7 0 1 0 1
let first_pattern = 10
let mod_faults = 0
let pattern_faults = 0
let width_min = 1e9
let width_max = 0
let n_7778 = 0
let n_01 = 0
let latency_ps = -1
let latency_periods = -1
let latency_spread_ps = -1
let rst_first_edge_periods = -1
let power_mw = -1
let clk_load_ff = -1

* run 1 at fclk: the whole sequence; run 2 at flow: its first two cycles;
* run 3 at fpower: P held at 8
let run_index = 1
while run_index <= 3
  if run_index eq 1
    let f = fclk
    let cycles = length(sequence)
  end
  if run_index eq 2
    let f = flow
    let cycles = 2
  end
  if run_index eq 3
    let f = fpower
    let cycles = 2
    alter vrun dc = 0
  end
  let per = 1/f
  let half = per/2 - 30p
  let release = (floor(5n*f) + 0.3)*per
  let release_end = release + 50p
  alter @vclk[pulse] = [ 0 $&vsup $&half 30p 30p $&half $&per ]
  alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end $&vsup ]
  let expected_sum = 0
  let j = 0
  while j < cycles
    if run_index eq 3
      let expected_sum = expected_sum + 24
    else
      let expected_sum = expected_sum + 16 + sequence[j]
    end
    let j = j + 1
  end
  let tstep = per/50
  let tstop = release + 3n + (expected_sum + 6)*per
  tran $&tstep $&tstop 0 $&tstep

* rising edges of out, counted from the waveform so that no measure can miss
  let high = v(out) gt 0.9
  let points = length(high)
  let last = points - 1
  let before = points - 2
  let rising = high[1,$&last] - high[0,$&before]
  let edges = floor(mean(rising gt 0.5)*length(rising) + 0.5)
  let run_faults = abs(edges - cycles - 1)
  let edge_time = vector(edges + 1)
  let k = 1
  while k <= edges
    meas tran t_edge when v(out)=0.9 rise=$&k
    let edge_time[$&k] = t_edge
    let k = k + 1
  end

* cycle lengths against the P that each edge captured
  let k = 1
  while k < edges
    let t_capture = edge_time[k]
    meas tran v_p0 find v(p0) at=$&t_capture
    meas tran v_p1 find v(p1) at=$&t_capture
    meas tran v_p2 find v(p2) at=$&t_capture
    meas tran v_p3 find v(p3) at=$&t_capture
    let captured = (v_p0 gt 0.9) + 2*(v_p1 gt 0.9) + 4*(v_p2 gt 0.9) + 8*(v_p3 gt 0.9)
    let length_periods = (edge_time[k + 1] - t_capture)/per
    let fault = abs(length_periods - 16 - captured) gt 0.25
    if k <= cycles
      if run_index eq 3
        let fault = fault + (captured ne 8)
      else
        let fault = fault + (captured ne sequence[k - 1])
      end
    end
    let run_faults = run_faults + fault
    if run_index eq 1
      if k >= first_pattern
        let pattern_faults = pattern_faults + fault
      end
      if k >= 10
        if k <= 13
          let n_7778 = n_7778 + length_periods/4
        end
      end
      if k >= 15
        if k <= 18
          let n_01 = n_01 + length_periods/4
        end
      end
    end
    meas tran width trig v(out) val=0.9 rise=$&k targ v(out) val=0.9 fall=$&k
    let width_periods = width/per
    if width_periods lt width_min
      let width_min = width_periods
    end
    if width_periods gt width_max
      let width_max = width_periods
    end
    let k = k + 1
  end
  let mod_faults = mod_faults + run_faults

* latency from the clk edge that launched the second edge of out; the gated
* clock inside the divider identifies that edge. The spread is over every edge.
  if run_index eq 1
    if edges > 1
      meas tran t_clk when v(clk)=0.9 rise=1
      meas tran t_gated when v(xdut.cki)=0.9 rise=1
      meas tran t_release when v(rst)=0.9 fall=1
      let t_out = edge_time[2]
      let t_last_gated = t_gated + floor((t_out - t_gated)/per)*per
      let t_launch = t_clk + floor((t_last_gated - t_clk)/per)*per
      let latency = t_out - t_launch
      let latency_ps = latency*1e12
      let latency_periods = latency/per
      let shift_lo = 0
      let shift_hi = 0
      let k = 1
      while k <= edges
        let shift = edge_time[k] - t_out
        let shift = shift - per*floor(shift/per + 0.5)
        if shift lt shift_lo
          let shift_lo = shift
        end
        if shift gt shift_hi
          let shift_hi = shift
        end
        let k = k + 1
      end
      let latency_spread_ps = (shift_hi - shift_lo)*1e12
      let first_clk_after = t_clk + (floor((t_release - t_clk)/per) + 1)*per
      let rst_first_edge_periods = floor((edge_time[1] - latency - first_clk_after)/per + 0.5) + 1
    end
  end

* power and clock load over whole cycles at fpower
  if run_index eq 3
    if edges > 2
      let t_from = edge_time[1]
      let t_to = edge_time[3]
      meas tran i_dut avg i(vdut) from=$&t_from to=$&t_to
      meas tran i_ck avg i(vck) from=$&t_from to=$&t_to
      meas tran i_ref avg i(vckref) from=$&t_from to=$&t_to
      let power_mw = -i_dut*vsup*1e3
      let clk_load_ff = (i_ref - i_ck)/(f*vsup)*1e15
    end
  end
  let run_index = run_index + 1
end
alter vrun dc = 1

set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
echo "mod_faults = $&mod_faults"
echo "pattern_faults = $&pattern_faults"
echo "n_7778 = $&n_7778"
echo "n_01 = $&n_01"
echo "out_width_periods = $&width_min"
echo "out_width_max_periods = $&width_max"
echo "latency_periods = $&latency_periods"
echo "latency_ps = $&latency_ps"
echo "latency_spread_ps = $&latency_spread_ps"
echo "rst_first_edge_periods = $&rst_first_edge_periods"
echo "power_mw = $&power_mw"
echo "clk_load_ff = $&clk_load_ff"
echo "cpu_s = $&cpu_s"
.endc
.end

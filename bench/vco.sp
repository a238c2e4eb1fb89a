vco bench: tuning table over 32 bands, band overlap, gain linearity, duty, power and park
.options method=trap

* supplies: the loads and drivers sit on their own rail, so power_mw is the vco's
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}

.subckt bench_inv in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

.subckt bench_drive in out vdd vss
x1 in mid vdd vss bench_inv wn=0.84 wp=1.68
x2 mid out vdd vss bench_inv wn=1.68 wp=3.36
.ends bench_drive

* band bits: the low three count through a group of eight codes, the high two hold the group
vb0 b0s 0 pulse(0 0 0 20p 20p 1n 2n)
vb1 b1s 0 pulse(0 0 0 20p 20p 1n 2n)
vb2 b2s 0 pulse(0 0 0 20p 20p 1n 2n)
vb3 b3s 0 0
vb4 b4s 0 0
xd0 b0s band0 vddl 0 bench_drive
xd1 b1s band1 vddl 0 bench_drive
xd2 b2s band2 vddl 0 bench_drive
xd3 b3s band3 vddl 0 bench_drive
xd4 b4s band4 vddl 0 bench_drive

* park falls at 100 ps, so every run starts from the parked state
vpk pks 0 pwl(0 {vdd} 100p {vdd} 130p 0)
xdp pks park vddl 0 bench_drive

* control voltage from the loop filter, a DC level here
vctl vctrl 0 0.9

xdut vctrl band0 band1 band2 band3 band4 park out vdd 0 vco

* load: divider, retimer, output buffer and wire, 50 fF in all
xl1 out l1 vddl 0 bench_inv wn=1 wp=2
xl2 l1 l2 vddl 0 bench_inv wn=2 wp=4
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

.control
save v(out) v(xdut.a) v(xdut.b) v(xdut.c) i(vdd) v(park)
set sched = `cat /proc/$$/schedstat`
let cpu0 = $sched

setplot const
let vsup = @vdd[dc]
let vh = vsup/2
let nlev = 11
let fr = vector(352)*0
let duty = vector(352)*0
let pw = vector(32)*0
let tper = vector(32)*0
let tcal = vector(2)*0

* first guess of the periods at 0.4 V, from codes 0 and 31
alter vctl dc = 0.4
alter @vb0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vb1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vb2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter vb3 dc = 0
alter vb4 dc = 0
tran 20p 8n 0 20p
meas tran ta when v(out)=vh rise=4
meas tran tb when v(out)=vh rise=5
let tcal[0] = tb - ta
setplot const
alter @vb0[pulse] = [ $&vsup $&vsup 0 20p 20p 1n 2n ]
alter @vb1[pulse] = [ $&vsup $&vsup 0 20p 20p 1n 2n ]
alter @vb2[pulse] = [ $&vsup $&vsup 0 20p 20p 1n 2n ]
alter vb3 dc = $&vsup
alter vb4 dc = $&vsup
tran 40p 16n 0 40p
meas tran ta when v(out)=vh rise=4
meas tran tb when v(out)=vh rise=5
let tcal[1] = tb - ta
setplot const
let code = 0
while code < 32
  let tper[code] = 1.08*(tcal[0] + (tcal[1] - tcal[0])*code/31)
  let code = code + 1
end

* tuning table: one run per level and group of eight codes
* Within a run the band steps every slot of 2.1 periods. A period that starts
* 0.7 period after a band step is settled to 0.02 %, so each code is timed
* from the first rising edge of any ring node after that, over one period.
* Both edges are found again from well before them, because meas misplaces a
* crossing that lies within a time step of its delay. Ring nodes have slow
* edges, which interpolate well; duty is read at out.
* Each level reuses the periods of the level below, which are longer. The
* first code of a run waits 10 ns, because the bias takes that long to settle
* after park.
let lev = 0
while lev < nlev
  let vc = 0.4 + 0.1*lev
  alter vctl dc = $&vc
  let grp = 0
  while grp < 4
    let c0 = 8*grp
    let c7 = c0 + 7
    let tfast = tper[c0]
    let tslow = tper[c7]
    let slot = 2.1*tslow + 0.25e-9
    let tstart = 10e-9
    let tmax = tfast/50
    let tstop = tstart + 8*slot
    let b3 = vsup*(grp % 2)
    let b4 = vsup*floor(grp/2)
    let d0 = tstart + slot
    let d1 = tstart + 2*slot
    let d2 = tstart + 4*slot
    let w0 = slot
    let w1 = 2*slot
    let w2 = 4*slot
    let p0 = 2*slot
    let p1 = 4*slot
    let p2 = 8*slot
    alter @vb0[pulse] = [ 0 $&vsup $&d0 20p 20p $&w0 $&p0 ]
    alter @vb1[pulse] = [ 0 $&vsup $&d1 20p 20p $&w1 $&p1 ]
    alter @vb2[pulse] = [ 0 $&vsup $&d2 20p 20p $&w2 $&p2 ]
    alter vb3 dc = $&b3
    alter vb4 dc = $&b4
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    setplot const
    let k = 0
    while k < 8
      let code = c0 + k
      let tk = tstart + k*slot + 0.7*tper[code] + 0.15e-9
      setplot $run
      meas tran tra when v(xdut.a)=vh rise=1 td=$&tk
      meas tran trb when v(xdut.b)=vh rise=1 td=$&tk
      meas tran trc when v(xdut.c)=vh rise=1 td=$&tk
      set node = a
      let ta = tra
      if trb < ta
        set node = b
        let ta = trb
      end
      if trc < ta
        set node = c
        let ta = trc
      end
      let t1 = ta - 0.4*tper[code]
      let t2 = ta + 0.5*tper[code]
      meas tran ta when v(xdut.$node)=vh rise=1 td=$&t1
      meas tran tb when v(xdut.$node)=vh rise=1 td=$&t2
      let period = tb - ta
      meas tran tor when v(out)=vh rise=1 td=$&ta
      meas tran tof when v(out)=vh fall=1 td=$&ta
      if tor < tof
        let high = tof - tor
      else
        let high = period - (tor - tof)
      end
      let ix = code*nlev + lev
      let fr[ix] = 1e-9/period
      let duty[ix] = 100*high/period
      let tper[code] = 1.02*period
      if lev = 5
        meas tran iv avg i(vdd) from=$&ta to=$&tb
        let pw[code] = -iv*vsup*1e3
      end
      setplot const
      let k = k + 1
    end
    destroy $run
    let grp = grp + 1
  end
  let lev = lev + 1
end

* park: out stays low while parked and the ring restarts by itself
alter vctl dc = 0.9
alter @vb0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vb1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vb2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter vb3 dc = 0
alter vb4 dc = 0
alter @vpk[pwl] = [ 0 $&vsup 2n $&vsup 2.03n 0 8n 0 8.03n $&vsup ]
tran 10p 14n 0 10p
meas tran pka max v(out) from=0.5n to=2n
meas tran pkb max v(out) from=10n to=14n
meas tran tpark when v(park)=vh fall=1
meas tran tfirst when v(out)=vh rise=1 td=2n
let park_out_max_mv = 1e3*pka
if pkb > pka
  let park_out_max_mv = 1e3*pkb
end
let start_ns = 1e9*(tfirst - tpark)
set park_s = "$&park_out_max_mv"
set start_s = "$&start_ns"
setplot const
let park_out_max_mv = $park_s
let start_ns = $start_s

* figures
let f_low_ghz = fr[31*nlev]
let f_high_ghz = fr[nlev - 1]
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"

let fmin = vector(32)*0
let fmax = vector(32)*0
let code = 0
while code < 32
  let lo = fr[code*nlev]
  let hi = lo
  let lev = 1
  while lev < nlev
    let v = fr[code*nlev + lev]
    if v < lo
      let lo = v
    end
    if v > hi
      let hi = v
    end
    let lev = lev + 1
  end
  let fmin[code] = lo
  let fmax[code] = hi
  let code = code + 1
end

let overlap_min_pct = 1e3
let code = 0
while code < 31
  let ov = 100*(fmax[code + 1] - fmin[code])/fmin[code]
  if ov < overlap_min_pct
    let overlap_min_pct = ov
  end
  if code < 10
    echo "overlap_0{$&code}_pct = $&ov"
  else
    echo "overlap_{$&code}_pct = $&ov"
  end
  let code = code + 1
end
echo "overlap_min_pct = $&overlap_min_pct"

* gain: secant over 0.7 to 1.1 V, local gain over each 0.1 V step from 0.5 to 1.4 V
let kv_min_mhz_v = 1e6
let kv_max_mhz_v = -1e6
let kv_ratio_min = 1e6
let kv_ratio_max = -1e6
let code = 0
while code < 32
  let sec = 1e3*(fr[code*nlev + 7] - fr[code*nlev + 3])/0.4
  if sec < kv_min_mhz_v
    let kv_min_mhz_v = sec
  end
  if sec > kv_max_mhz_v
    let kv_max_mhz_v = sec
  end
  let lev = 1
  while lev < nlev - 1
    let loc = 1e3*(fr[code*nlev + lev + 1] - fr[code*nlev + lev])/0.1
    let ratio = loc/sec
    if ratio < kv_ratio_min
      let kv_ratio_min = ratio
    end
    if ratio > kv_ratio_max
      let kv_ratio_max = ratio
    end
    let lev = lev + 1
  end
  let code = code + 1
end
echo "kv_ratio_max = $&kv_ratio_max"
echo "kv_ratio_min = $&kv_ratio_min"
echo "kv_min_mhz_v = $&kv_min_mhz_v"
echo "kv_max_mhz_v = $&kv_max_mhz_v"

let code = 0
while code < 32
  let f09 = fr[code*nlev + 5]
  if code < 10
    echo "f09_0{$&code}_ghz = $&f09"
  else
    echo "f09_{$&code}_ghz = $&f09"
  end
  let code = code + 1
end

* lock points: the band whose 0.9 V frequency is nearest, and vctrl within it
foreach target 1.2 0.8
  let best = 0
  let err = 1e3
  let code = 0
  while code < 32
    let e = abs(fr[code*nlev + 5] - $target)
    if e < err
      let err = e
      let best = code
    end
    let code = code + 1
  end
  let vlock = -1
  let kvlock = 0
  let lev = 0
  while lev < nlev - 1
    let fa = fr[best*nlev + lev]
    let fb = fr[best*nlev + lev + 1]
    if fa <= $target
      if fb > $target
        let vlock = 0.4 + 0.1*(lev + ($target - fa)/(fb - fa))
        let kvlock = 1e3*(fb - fa)/0.1
      end
    end
    let lev = lev + 1
  end
  let mhz = 1e3*$target
  echo "lock_{$&mhz}_band = $&best"
  echo "lock_{$&mhz}_vctrl_v = $&vlock"
  echo "lock_{$&mhz}_kv_mhz_v = $&kvlock"
  if $target = 1.2
    let power_mw = pw[best]
    echo "power_mw = $&power_mw"
  end
end

let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "park_out_max_mv = $&park_out_max_mv"
echo "start_ns = $&start_ns"

* tuning table for the model: band, vctrl in V, frequency in GHz, duty in percent
let code = 0
while code < 32
  let lev = 0
  while lev < nlev
    let vc = 0.4 + 0.1*lev
    let f = fr[code*nlev + lev]
    let d = duty[code*nlev + lev]
    echo "table $&code $&vc $&f $&d"
    let lev = lev + 1
  end
  let code = code + 1
end

set sched = `cat /proc/$$/schedstat`
let cpu_s = ($sched - cpu0)/1e9
echo "cpu_s = $&cpu_s"
.endc
.end

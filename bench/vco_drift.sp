vco drift bench: frequency of every band over supply and temperature, and the tuning left for the loop
.options method=trap

vdd vdd 0 {vdd}

.subckt drift_inv in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends drift_inv

.subckt drift_drive in out vdd vss
x1 in mid vdd vss drift_inv wn=0.84 wp=1.68
x2 mid out vdd vss drift_inv wn=1.68 wp=3.36
.ends drift_drive

* band bits, rewritten before every run
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
xd0 b0s band0 vdd 0 drift_drive
xd1 b1s band1 vdd 0 drift_drive
xd2 b2s band2 vdd 0 drift_drive
xd3 b3s band3 vdd 0 drift_drive
xd4 b4s band4 vdd 0 drift_drive

* park falls at 100 ps, so every run starts from the parked state
vpk pks 0 pwl(0 {vdd} 100p {vdd} 130p 0)
xdp pks park vdd 0 drift_drive

vctl vctrl 0 0.9

xdut vctrl band0 band1 band2 band3 band4 park out vdd 0 vco

* load: divider, retimer, output buffer and wire, 50 fF in all
xl1 out l1 vdd 0 drift_inv wn=1 wp=2
xl2 l1 l2 vdd 0 drift_inv wn=2 wp=4
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

.control
save v(xdut.a) v(xdut.b) v(xdut.c)
set sched = `cat /proc/$$/schedstat`
let cpu0 = $sched

setplot const
let supply = vector(4)
let temperature = vector(4)
let level = vector(3)
let supply[0] = 1.71
let supply[1] = 1.89
let supply[2] = 1.71
let supply[3] = 1.89
let temperature[0] = -40
let temperature[1] = -40
let temperature[2] = 105
let temperature[3] = 105
let level[0] = 0.4
let level[1] = 0.9
let level[2] = 1.4
let fr = vector(384)*0
let step_max = vector(4)*0
let tcal = vector(2)*0
let tper = vector(32)*0
let tstart = 10e-9

* Index of fr: 96*extreme + 32*level + code, levels 0.4, 0.9 and 1.4 V.
* Extremes: 1.71 V and 1.89 V at -40 C, then both at 105 C.
let ext = 0
while ext < 4
  let vsup = supply[ext]
  let tc = temperature[ext]
  let vh = vsup/2
  alter vdd dc = $&vsup
  alter @vpk[pwl] = [ 0 $&vsup 100p $&vsup 130p 0 ]
  option temp = $&tc

* periods of codes 0 and 31 at 0.9 V, for the time step and slots
  alter vctl dc = 0.9
  alter @vb0[pwl] = [ 0 0 5n 0 5.02n $&vsup ]
  alter @vb1[pwl] = [ 0 0 5n 0 5.02n $&vsup ]
  alter @vb2[pwl] = [ 0 0 5n 0 5.02n $&vsup ]
  alter @vb3[pwl] = [ 0 0 5n 0 5.02n $&vsup ]
  alter @vb4[pwl] = [ 0 0 5n 0 5.02n $&vsup ]
  tran 10p 14n 0 10p
  meas tran ta when v(xdut.c)=vh rise=1 td=2.5n > /dev/null
  meas tran tb when v(xdut.c)=vh rise=2 td=2.5n > /dev/null
  let tcal[0] = tb - ta
  meas tran ta when v(xdut.c)=vh rise=1 td=8n > /dev/null
  meas tran tb when v(xdut.c)=vh rise=2 td=8n > /dev/null
  let tcal[1] = tb - ta
  destroy $curplot
  setplot const
  let code = 0
  while code < 32
    let tper[code] = 1.08*(tcal[0] + (tcal[1] - tcal[0])*code/31)
    let code = code + 1
  end

* all 32 codes in one run a level, the band stepping every slot
* 0.9 V runs first and sets the periods. The 1.4 V run keeps them, which
* only lengthens its slots, and the 0.4 V run stretches them by 1.35.
* A period that starts 0.7 period after a band step is settled to 0.02 %.
* Both edges are found again from well before them, because meas misplaces
* a crossing that lies within a time step of its delay.
  foreach lev 1 2 0
    let vc = level[$lev]
    alter vctl dc = $&vc
    let stretch = 1
    let fine = 1
    if $lev = 0
      let stretch = 1.35
    end
    if $lev = 2
      let fine = 0.75
    end
    let code = 0
    while code < 32
      let tper[code] = stretch*tper[code]
      let code = code + 1
    end
    let tmax = fine*tper[0]/55
    let slot = 2.1*tper[31] + 0.25e-9
    let tstop = tstart + 32*slot
    let bit = 0
    while bit < 5
      let width = slot*(2^bit)
      let period = 2*width
      let delay = tstart + width
      alter @vb{$&bit}[pulse] = [ 0 $&vsup $&delay 20p 20p $&width $&period ]
      let bit = bit + 1
    end
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    setplot const
    let code = 0
    while code < 32
      let tk = tstart + code*slot + 0.7*tper[code] + 0.15e-9
      setplot $run
      meas tran tra when v(xdut.a)=vh rise=1 td=$&tk > /dev/null
      meas tran trb when v(xdut.b)=vh rise=1 td=$&tk > /dev/null
      meas tran trc when v(xdut.c)=vh rise=1 td=$&tk > /dev/null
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
      meas tran ta when v(xdut.$node)=vh rise=1 td=$&t1 > /dev/null
      meas tran tb when v(xdut.$node)=vh rise=1 td=$&t2 > /dev/null
      let fr[96*ext + 32*$lev + code] = 1e-9/(tb - ta)
      if $lev = 1
        let tper[code] = 1.02*(tb - ta)
      end
      setplot const
      let code = code + 1
    end
    destroy $run
  end

* largest band step at this extreme
  let code = 0
  while code < 31
    let f_a = fr[96*ext + 32 + code]
    let f_b = fr[96*ext + 32 + code + 1]
    let st = (f_a - f_b)/f_b
    if st > step_max[ext]
      let step_max[ext] = st
    end
    let code = code + 1
  end
  let ext = ext + 1
end

* drift at 0.9 V: the widest spread of one band over the four extremes
let drift_pct = 0
let drift_band = 0
let code = 0
while code < 32
  let fmin = 1e3
  let fmax = 0
  let ext = 0
  while ext < 4
    let f = fr[96*ext + 32 + code]
    if f < fmin
      let fmin = f
    end
    if f > fmax
      let fmax = f
    end
    let ext = ext + 1
  end
  let d = 100*(fmax - fmin)/fmin
  echo "band $&code drift $&d %"
  if d > drift_pct
    let drift_pct = d
    let drift_band = code
  end
  let code = code + 1
end

* tuning of every band from 0.9 V, at every extreme
let tune_up_min_pct = 1e3
let tune_down_min_pct = 1e3
let ext = 0
while ext < 4
  let code = 0
  while code < 32
    let f09 = fr[96*ext + 32 + code]
    let up = 100*(fr[96*ext + 64 + code]/f09 - 1)
    let down = 100*(1 - fr[96*ext + code]/f09)
    if up < tune_up_min_pct
      let tune_up_min_pct = up
    end
    if down < tune_down_min_pct
      let tune_down_min_pct = down
    end
    let code = code + 1
  end
  let ext = ext + 1
end

* Each side must hold half the largest step (the search's offset), the
* drift and 1 %, so a loop calibrated at any extreme stays locked.
let half_step_max_pct = 50*vecmax(step_max)
let tuning_need_pct = half_step_max_pct + drift_pct + 1
let tuning_margin_pct = tune_up_min_pct - tuning_need_pct
if tune_down_min_pct < tune_up_min_pct
  let tuning_margin_pct = tune_down_min_pct - tuning_need_pct
end

* figures
echo "drift_pct = $&drift_pct"
echo "drift_band = $&drift_band"
echo "half_step_max_pct = $&half_step_max_pct"
echo "tune_up_min_pct = $&tune_up_min_pct"
echo "tune_down_min_pct = $&tune_down_min_pct"
echo "tuning_margin_pct = $&tuning_margin_pct"

* record: extreme, band, then 0.4, 0.9 and 1.4 V in GHz
let ext = 0
while ext < 4
  let vsup = supply[ext]
  let tc = temperature[ext]
  foreach code 0 8 16 24 31
    let fa = fr[96*ext + $code]
    let fb = fr[96*ext + 32 + $code]
    let fc = fr[96*ext + 64 + $code]
    echo "extreme $&vsup V $&tc C band $code $&fa $&fb $&fc"
  end
  let st = 100*step_max[ext]
  echo "extreme $&vsup V $&tc C largest step $&st %"
  let ext = ext + 1
end

set sched = `cat /proc/$$/schedstat`
let cpu_s = ($sched - cpu0)/1e9
echo "cpu_s = $&cpu_s"
.endc
.end

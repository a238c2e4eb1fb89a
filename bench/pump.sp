MIKAL detector and pump bench: unit currents, charge against phase offset, select, mute, reset
.include $ROOT/ip/cp_dac.sp

* pump supply, and a separate one for the bench drivers
vpump vdd 0 dc {vdd}
vbench vddb 0 dc {vdd}

* the filter's summing node and its dump follower, ideal at Vr
vout out 0 dc {vdd/2}
vdump dump 0 dc {vdd/2}

* stimuli, written by the control section
vref_in ref_in 0 pwl(0 0 1 0)
vpha_in pha_in 0 pwl(0 0 1 0)
vphb_in phb_in 0 pwl(0 0 1 0)
vrst rst 0 pwl(0 0 1 0)
vmute mute 0 pwl(0 0 1 0)
vcode code 0 pwl(0 16 1 16)
vcount count 0 pwl(0 0 1 0)

* breakpoints every 20 ps from just before each charge window opens until the pulses end, and
* after each select, mute and reset edge, with long steps elsewhere. The current in vout rings
* from step to step after an edge until a breakpoint resets the integration order, so a window
* must never open on long steps.
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1meg

* clocks through kit inverters, each output loaded like a retimer output
.subckt tb_inv a y vdd
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tb_inv
xin_ref ref_in ref vddb tb_inv
xin_pha pha_in pha vddb tb_inv
xin_phb phb_in phb vddb tb_inv
cw_ref ref 0 15f
cw_pha pha 0 15f
cw_phb phb 0 15f

* trim code and thermometer selects from numbers
bt0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 trim4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs0 sel0 0 v = v(vdd) * u(v(count) - 0.5)
bs1 sel1 0 v = v(vdd) * u(v(count) - 1.5)
bs2 sel2 0 v = v(vdd) * u(v(count) - 2.5)
bs3 sel3 0 v = v(vdd) * u(v(count) - 3.5)
bs4 sel4 0 v = v(vdd) * u(v(count) - 4.5)
bs5 sel5 0 v = v(vdd) * u(v(count) - 5.5)
bs6 sel6 0 v = v(vdd) * u(v(count) - 6.5)
bs7 sel7 0 v = v(vdd) * u(v(count) - 7.5)
bs8 sel8 0 v = v(vdd) * u(v(count) - 8.5)
bs9 sel9 0 v = v(vdd) * u(v(count) - 9.5)
bs10 sel10 0 v = v(vdd) * u(v(count) - 10.5)
bs11 sel11 0 v = v(vdd) * u(v(count) - 11.5)
bs12 sel12 0 v = v(vdd) * u(v(count) - 12.5)
bs13 sel13 0 v = v(vdd) * u(v(count) - 13.5)
bs14 sel14 0 v = v(vdd) * u(v(count) - 14.5)
bs15 sel15 0 v = v(vdd) * u(v(count) - 15.5)

* the blocks
xbias vdd 0 0 trim0 trim1 trim2 trim3 trim4 vbn vbp ib_op ib_dump vr vdd 0 bias
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd 0 pfd
xdac upa upa_b dna dna_b upb upb_b dnb dnb_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 mute out dump vbn vbp vdd 0 cp_dac
cw_late late 0 5f

* op-amp bias loads
xmload_op ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_dump ib_dump ib_dump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set noaskquit
* KLU is several times faster here, and no noise analysis follows
option klu

* all bookkeeping lives in the const plot, so it survives the analyses
setplot const
let hi = @vpump[dc]
let tr = 50p
let cyc = 20n

* schedule, the same in all three runs
*   40 ns    reference edge alone: up held, measured from 140 to 320 ns
*   390 ns   divider edge alone: dn held, measured from 490 to 670 ns
*   740 ns   50 MHz cycles 0 to 37
*     0      widest pulse in lock, which must not set late
*     1-15   offsets
*     16     pulse wider than the slowest late threshold
*     17-33  select steps
*     34     mute rises, unmeasured
*     35     muted
*     36     mute falls and rst rises, unmeasured
*     37     reset
* the code 0 and code 31 runs stop after the static part
let t_up = 40n
let t_dn = 390n
let t50 = 740n
let ncyc = 38
let t_static_end = 700n
let tend = t50 + ncyc * cyc + 10n

let offset = vector(15) * 0
let offset[0] = -500p
let offset[1] = -400p
let offset[2] = -300p
let offset[3] = -200p
let offset[4] = -100p
let offset[5] = -50p
let offset[6] = -20p
let offset[7] = 0
let offset[8] = 20p
let offset[9] = 50p
let offset[10] = 100p
let offset[11] = 200p
let offset[12] = 300p
let offset[13] = 400p
let offset[14] = 500p

* pha and phb offsets from the reference edge, cycle by cycle
let da = vector(ncyc) * 0
let db = vector(ncyc) * 0
* Two ring periods at 0.8 GHz, one from the delayed edge and up to one from the residue.
let da[0] = 2.5n
let k = 0
while k lt 15
  let da[k + 1] = offset[k]
  let k = k + 1
end

* The late threshold reaches 7.4 ns at ss and -40 C with res and cap high, so the test
* pulse is 9 ns, wider than the slowest threshold.
let da[16] = 9n
let k = 17
while k lt 34
  let da[k] = 300p
  let db[k] = -300p
  let k = k + 1
end

* the count stays at 16 through mute and reset, so both paths lag
let k = 34
while k lt ncyc
  let da[k] = 500p
  let db[k] = 500p
  let k = k + 1
end

* edge lists: time and new logic level
let ref_t = vector(2 * ncyc + 2) * 0
let ref_l = vector(2 * ncyc + 2) * 0
let pha_t = vector(2 * ncyc + 2) * 0
let pha_l = vector(2 * ncyc + 2) * 0
let phb_t = vector(2 * ncyc) * 0
let phb_l = vector(2 * ncyc) * 0
let ref_t[0] = t_up
let ref_l[0] = 1
let ref_t[1] = t_up + 300n
let pha_t[0] = t_dn
let pha_l[0] = 1
let pha_t[1] = t_dn + 300n
let k = 0
while k lt ncyc
  let t = t50 + k * cyc
  let ref_t[2 * k + 2] = t
  let ref_l[2 * k + 2] = 1
  let ref_t[2 * k + 3] = t + 10n
  let pha_t[2 * k + 2] = t + da[k]
  let pha_l[2 * k + 2] = 1
  let pha_t[2 * k + 3] = t + da[k] + 3n
  let phb_t[2 * k] = t + db[k]
  let phb_l[2 * k] = 1
  let phb_t[2 * k + 1] = t + db[k] + 3n
  let k = k + 1
end

* reset: released around each static edge and at 50 MHz up to the last cycle; mute and rst
* change 8 ns after a reference edge of an unmeasured cycle, after its pulses
let rst_t = vector(6) * 0
let rst_l = vector(6) * 0
let rst_t[0] = t_up - 20n
let rst_t[1] = t_up + 290n
let rst_l[1] = 1
let rst_t[2] = t_dn - 20n
let rst_t[3] = t_dn + 290n
let rst_l[3] = 1
let rst_t[4] = t50 - 20n
let rst_t[5] = t50 + 36 * cyc + 8n
let rst_l[5] = 1

let mute_t = vector(2) * 0
let mute_l = vector(2) * 0
let mute_t[0] = t50 + 34 * cyc + 8n
let mute_l[0] = 1
let mute_t[1] = t50 + 36 * cyc + 8n

* the select count steps 12 ns after each reference edge of the select test, with the pump idle,
* and returns to 0 after the window of the reset cycle
let count_t = vector(18) * 0
let count_l = vector(18) * 0
let k = 0
while k lt 17
  let count_t[k] = t50 + (17 + k) * cyc - 8n
  let count_l[k] = k
  let k = k + 1
end
let count_t[17] = t50 + ncyc * cyc - 1n

* edge lists to piecewise-linear sources; the clock sources sit before an inverter
let w = vector(4 * length(ref_t) + 4) * 0
let w[1] = hi
let k = 0
while k lt length(ref_t)
  let w[4 * k + 2] = ref_t[k] - tr / 2
  let w[4 * k + 3] = hi * ref_l[k]
  let w[4 * k + 4] = ref_t[k] + tr / 2
  let w[4 * k + 5] = hi * (1 - ref_l[k])
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = hi
alter @vref_in[pwl] = w

let w = vector(4 * length(pha_t) + 4) * 0
let w[1] = hi
let k = 0
while k lt length(pha_t)
  let w[4 * k + 2] = pha_t[k] - tr / 2
  let w[4 * k + 3] = hi * pha_l[k]
  let w[4 * k + 4] = pha_t[k] + tr / 2
  let w[4 * k + 5] = hi * (1 - pha_l[k])
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = hi
alter @vpha_in[pwl] = w

let w = vector(4 * length(phb_t) + 4) * 0
let w[1] = hi
let k = 0
while k lt length(phb_t)
  let w[4 * k + 2] = phb_t[k] - tr / 2
  let w[4 * k + 3] = hi * phb_l[k]
  let w[4 * k + 4] = phb_t[k] + tr / 2
  let w[4 * k + 5] = hi * (1 - phb_l[k])
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = hi
alter @vphb_in[pwl] = w

let w = vector(4 * length(rst_t) + 4) * 0
let w[1] = hi
let k = 0
while k lt length(rst_t)
  let w[4 * k + 2] = rst_t[k] - tr / 2
  let w[4 * k + 3] = hi * (1 - rst_l[k])
  let w[4 * k + 4] = rst_t[k] + tr / 2
  let w[4 * k + 5] = hi * rst_l[k]
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = hi
alter @vrst[pwl] = w

let w = vector(4 * length(mute_t) + 4) * 0
let k = 0
while k lt length(mute_t)
  let w[4 * k + 2] = mute_t[k] - tr / 2
  let w[4 * k + 3] = hi * (1 - mute_l[k])
  let w[4 * k + 4] = mute_t[k] + tr / 2
  let w[4 * k + 5] = hi * mute_l[k]
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = 0
alter @vmute[pwl] = w

let w = vector(4 * length(count_t) + 4) * 0
let last = 0
let k = 0
while k lt length(count_t)
  let w[4 * k + 2] = count_t[k] - tr / 2
  let w[4 * k + 3] = last
  let w[4 * k + 4] = count_t[k] + tr / 2
  let w[4 * k + 5] = count_l[k]
  let last = count_l[k]
  let k = k + 1
end
let w[4 * k + 2] = tend
let w[4 * k + 3] = 0
alter @vcount[pwl] = w

* clusters in time order: each cycle's window opens on fine steps, 20 ps points run from
* 0.8 ns before its edge to 2.2 ns after, and each select, mute and reset edge later in the
* cycle gets 2 ns of them
let gstep = 20p
let edges = vector(length(count_t) + length(mute_t) + 1)
let n = 0
while n lt length(count_t)
  let edges[n] = count_t[n]
  let n = n + 1
end
let edges[n] = mute_t[0]
let edges[n + 1] = mute_t[1]
let edges[n + 2] = rst_t[5]
let cl_t = vector(2 * ncyc + length(edges)) * 0
let cl_n = vector(2 * ncyc + length(edges)) * 0
let ncl = 0
let npt = 0
let k = 0
while k lt ncyc + 1
  let t = t50 + k * cyc
  if k lt ncyc
    let cl_t[ncl] = t - 2.4n
    let cl_n[ncl] = 30
    let cl_t[ncl + 1] = t - 0.8n
    let cl_n[ncl + 1] = 150
    let ncl = ncl + 2
    let npt = npt + 180
  end
  let lo = t + 2.2n
  if k eq ncyc
    let lo = t - 2.4n
  end
  let ie = 0
  while ie lt length(edges)
    if edges[ie] gt lo
      if edges[ie] lt t + cyc - 2.4n
        * mute falls and rst rises together, so skip the repeat
        if edges[ie] - 0.2n gt cl_t[ncl - 1]
          let cl_t[ncl] = edges[ie] - 0.2n
          let cl_n[ncl] = 100
          let ncl = ncl + 1
          let npt = npt + 100
        end
      end
    end
    let ie = ie + 1
  end
  let k = k + 1
end
let w = vector(2 * npt + 2) * 0
let g = 0
let j = 0
while j lt ncl
  let m = 0
  while m lt cl_n[j]
    let w[2 * g] = cl_t[j] + m * gstep
    let w[2 * g + 1] = 1m * (g % 2)
    let g = g + 1
    let m = m + 1
  end
  let j = j + 1
end
let w[2 * g] = tend
alter @vgrid[pwl] = w

* static currents at codes 0 and 31, then everything at code 16
let i_up = vector(3) * 0
let i_dn = vector(3) * 0
let codes = vector(3) * 0
let codes[1] = 31
let codes[2] = 16
let j = 0
while j lt 3
  let c = codes[j]
  let w = vector(4) * 0
  let w[1] = c
  let w[2] = tend
  let w[3] = c
  alter @vcode[pwl] = w
  if j lt 2
    tran 10p $&t_static_end 0 1n
  else
    tran 10p $&tend 0 1n
  end
  meas tran iwin avg i(vout) from=140n to=320n
  let i_up[j] = -iwin
  meas tran iwin avg i(vout) from=490n to=670n
  let i_dn[j] = iwin
  let j = j + 1
end

let i_up_c00_ua = i_up[0] * 1e6
let i_up_c16_ua = i_up[2] * 1e6
let i_up_c31_ua = i_up[1] * 1e6
let i_dn_c00_ua = i_dn[0] * 1e6
let i_dn_c16_ua = i_dn[2] * 1e6
let i_dn_c31_ua = i_dn[1] * 1e6
let updn_mismatch_pct = vecmax(abs(i_up - i_dn) / (i_up + i_dn) * 200)
echo "i_up_c00_ua = $&i_up_c00_ua"
echo "i_up_c16_ua = $&i_up_c16_ua"
echo "i_up_c31_ua = $&i_up_c31_ua"
echo "i_dn_c00_ua = $&i_dn_c00_ua"
echo "i_dn_c16_ua = $&i_dn_c16_ua"
echo "i_dn_c31_ua = $&i_dn_c31_ua"
echo "updn_mismatch_pct = $&updn_mismatch_pct"

* charge drawn from out in each 50 MHz cycle, in fC
let q = vector(ncyc)
let late_peak = vector(ncyc)
let up_peak = vector(ncyc)
let k = 0
while k lt ncyc
  let a = t50 + k * cyc - 2n
  let b = a + cyc
  meas tran qwin integ i(vout) from=$&a to=$&b
  let q[k] = -qwin * 1e15
  meas tran lwin max v(late) from=$&a to=$&b
  let late_peak[k] = lwin
  meas tran uwin max v(upa) from=$&a to=$&b
  let up_peak[k] = uwin
  let k = k + 1
end

* gain and linearity over the offset sweep, cycles 1 to 15
let x = offset * 1e12
let y = q[1, 15]
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let fit = ym + slope * (x - xm)
let slope_ua = slope * 1e3
let nonlin_pct = vecmax(abs(y - fit)) / (abs(slope) * 500) * 100
let q0_fc = y[7]
echo "slope_ua = $&slope_ua"
echo "nonlin_pct = $&nonlin_pct"
echo "q0_fc = $&q0_fc"

* polarity: a leading reference must draw charge out of out
let polarity_faults = 0
let k = 0
while k lt 15
  if abs(x[k]) ge 50
    if x[k] * y[k] le 0
      let polarity_faults = polarity_faults + 1
    end
  end
  let k = k + 1
end
let j = 0
while j lt 3
  if i_up[j] le 0
    let polarity_faults = polarity_faults + 1
  end
  if i_dn[j] le 0
    let polarity_faults = polarity_faults + 1
  end
  let j = j + 1
end
echo "polarity_faults = $&polarity_faults"

* select: path A lags 300 ps, path B leads 300 ps, units move to B one by one
let qs = q[17, 33]
let step_ref = (qs[16] - qs[0]) / 16
let sel_faults = (qs[0] le 0) + (qs[16] ge 0)
let k = 1
while k lt 17
  if abs((qs[k] - qs[k - 1]) / step_ref - 1) gt 0.25
    let sel_faults = sel_faults + 1
  end
  let k = k + 1
end
let sel_step_fc = step_ref
echo "sel_step_fc = $&sel_step_fc"
echo "sel_faults = $&sel_faults"

* mute and reset
let mute_leak_fc = abs(q[35])
echo "mute_leak_fc = $&mute_leak_fc"
let rst_faults = (abs(q[37]) gt 1) + (up_peak[37] gt 0.1 * hi)
echo "rst_faults = $&rst_faults"

* late: set by the 9 ns pulse, never by the widest pulse in lock or the offset sweep
let late_faults = late_peak[16] lt 0.9 * hi
let k = 0
while k lt 16
  if late_peak[k] gt 0.1 * hi
    let late_faults = late_faults + 1
  end
  let k = k + 1
end
echo "late_faults = $&late_faults"
let a = t50 + 16 * cyc - 2n
let mid = hi / 2
meas tran t_lu when v(upa)=$&mid rise=1 from=$&a
meas tran t_late when v(late)=$&mid rise=1 from=$&a
let late_ns = (t_late - t_lu) * 1e9
echo "late_ns = $&late_ns"

* pulse width and complement crossing at zero offset, cycle 8
let a = t50 + 8 * cyc - 2n
meas tran t_ur when v(upa)=$&mid rise=1 from=$&a
meas tran t_uf when v(upa)=$&mid fall=1 from=$&a
meas tran t_ubf when v(upa_b)=$&mid fall=1 from=$&a
meas tran t_ubr when v(upa_b)=$&mid rise=1 from=$&a
meas tran t_dr when v(dna)=$&mid rise=1 from=$&a
meas tran t_df when v(dna)=$&mid fall=1 from=$&a
meas tran t_dbf when v(dna_b)=$&mid fall=1 from=$&a
meas tran t_dbr when v(dna_b)=$&mid rise=1 from=$&a
let pulse_ps = (t_uf - t_ur) * 1e12
let skew = vector(4)
let skew[0] = t_ur - t_ubf
let skew[1] = t_uf - t_ubr
let skew[2] = t_dr - t_dbf
let skew[3] = t_df - t_dbr
let cross_skew_ps = vecmax(abs(skew)) * 1e12
echo "pulse_ps = $&pulse_ps"
echo "cross_skew_ps = $&cross_skew_ps"

* supply power over the offset sweep, code 16
let a = t50 + cyc - 2n
let b = t50 + 16 * cyc - 2n
meas tran ipump avg i(vpump) from=$&a to=$&b
let power_mw = -ipump * hi * 1e3
echo "power_mw = $&power_mw"

* ngspice's own CPU time, read from /proc
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); t = s if s[1] == '(ngspice)' else open('/proc/%s/stat' % s[3]).read().split(); print(); print('cpu_s', chr(61), round((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end

MIKAL loop logic in d_cosim, smoke test at N = 23.25
* Run from the project root after make cosim: ngspice -b bench/cosim/smoke.sp

.param tring = {20n / 23.25}

* Retimed divider edges, three ring periods wide, e1 one ring period after e0
ve0 e0_src 0 pulse(0 1.8 5n 50p 50p {3 * tring - 50p} 20n)
ve1 e1_src 0 pulse(0 1.8 {5n + tring} 50p 50p {3 * tring - 50p} 20n)
re0 e0_src e0 1k
ce0 e0 0 20f
re1 e1_src e1 1k
ce1 e1 0 20f

* Reset released at 15 ns, between pulses
vrst rst_src 0 pwl(0 0 15n 0 15.05n 1.8)
rrst rst_src rst 1k
crst rst 0 20f

* Retimer output mux, which the logic's own swap steers
bpha pha 0 v = v(swap) > 0.9 ? v(e1) : v(e0)
bphb phb 0 v = v(swap) > 0.9 ? v(e0) : v(e1)

* Logic inputs
ain [pha phb rst] [pha_d phb_d rst_d] to_logic
ahi hi logic_one
alo lo logic_zero

* din[26:11] frac = 16384, din[10:6] nint = 23, then dwa_en swap_en dac_en rst_n phb pha
aloop [lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      hi lo hi hi hi
+      hi hi hi rst_d phb_d pha_d]
+     [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+      sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+      swap_d p3_d p2_d p1_d p0_d] mikal_logic

* Logic outputs
aout [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+     sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+     swap_d p3_d p2_d p1_d p0_d]
+    [sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+     sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+     swap p3 p2 p1 p0] from_logic

.model mikal_logic d_cosim(simulation="build/cosim/mikal_loop_cosim.so" delay=10p)
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f
+                            t_rise=50p t_fall=50p)
.model logic_one d_pullup(load=1f)
.model logic_zero d_pulldown(load=1f)

* Readout words
bpword pword 0 v = (v(p0) > 0.9) + 2 * (v(p1) > 0.9) + 4 * (v(p2) > 0.9) + 8 * (v(p3) > 0.9)
bselword selword 0 v = (v(sel0) > 0.9) + 2 * (v(sel1) > 0.9) + 4 * (v(sel2) > 0.9)
+ + 8 * (v(sel3) > 0.9) + 16 * (v(sel4) > 0.9) + 32 * (v(sel5) > 0.9)
+ + 64 * (v(sel6) > 0.9) + 128 * (v(sel7) > 0.9) + 256 * (v(sel8) > 0.9)
+ + 512 * (v(sel9) > 0.9) + 1024 * (v(sel10) > 0.9) + 2048 * (v(sel11) > 0.9)
+ + 4096 * (v(sel12) > 0.9) + 8192 * (v(sel13) > 0.9) + 16384 * (v(sel14) > 0.9)
+ + 32768 * (v(sel15) > 0.9)

.control
set num_threads=1
tran 10p 200n 0 10p

* Loop clock j falls near 28.4 ns + 20 ns j, and we read it 10 ns later
compose expect_p values 7 7 7 8 7 7 7 8
compose expect_swap values 1 0 1 0 1 0 1 0
compose expect_sel values 65535 15 61455 61695 65535 3840 4080 65520
let failures = 0
let pv = -1
meas tran pv find v(pword) at=20n
echo "reset: p = $&pv"
if abs(pv - 7) gt 0.5
  let failures = failures + 1
end
let j = 0
repeat 8
  let t = 38e-9 + 20e-9 * j
  let pv = -1
  let sv = -1
  let selv = -1
  meas tran pv find v(pword) at=$&t
  meas tran sv find v(swap) at=$&t
  meas tran selv find v(selword) at=$&t
  let ep = expect_p[j]
  let es = expect_swap[j]
  let esel = expect_sel[j]
  let sbit = sv gt 0.9
  echo "loop clock $&j: p = $&pv, swap = $&sbit, sel = $&selv"
  let bad = (abs(pv - ep) gt 0.5) + (abs(sv - 1.8 * es) gt 0.5) + (abs(selv - esel) gt 0.5)
  if bad gt 0
    let failures = failures + 1
    echo "mismatch: expected p = $&ep, swap = $&es, sel = $&esel"
  end
  let j = j + 1
end
echo "smoke_failures = $&failures"
.endc

.end

* vco_beh: behavioural ring oscillator
* The phase is kept by an XSPICE d_osc, which stores it as model state and
* schedules every edge as an event. An analog phase integrator would grow to
* about 1e4 cycles over a run and lose its accuracy to the relative tolerance.

.subckt vco_beh vctrl band0 band1 band2 band3 band4 park out vdd vss
+ params: fnom=1.1625e9 kv=150e6 vnom=0.9 bandnom=16 bandstep=0.063 fmin=0.1e9 fmax=2.9e9 tedge=20e-12
+ fpole=29e6

* tuning path's pole, buffered so that it does not load the filter
epole vpole_in vss vctrl vss 1
rpole vpole_in vtune 1k
cpole vtune vss {1 / (6.283185307 * 1e3 * fpole)}

* band code, band4 the MSB
bcode code vss v = u(v(band0,vss)-0.9) + 2*u(v(band1,vss)-0.9) + 4*u(v(band2,vss)-0.9)
+ + 8*u(v(band3,vss)-0.9) + 16*u(v(band4,vss)-0.9)

* A higher code adds capacitance on all three nodes, so f falls as 1/(1 + bandstep*code).
* The d_osc control is in GHz, offset by 0.1 GHz so that its table never gives f <= 0.
bghz ghz vss v = 1e-9*max({fmin}, min({fmax}, ({fnom} + {kv}*(v(vtune,vss) - {vnom}))
+ * (1 + {bandstep*bandnom}) / (1 + {bandstep}*v(code,vss)))) - 0.1

aring ghz ring vco_beh_ring
.model vco_beh_ring d_osc(cntl_array=[0 3]
+ freq_array=[0.1e9 3.1e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* park holds out low
aparkin [park] [park_d] vco_beh_in
agate [ring ~park_d] out_d vco_beh_gate
aout [out_d] [out] vco_beh_out

* The end of every output edge is marked by a second dac_bridge breakpoint. The
* one that dac_bridge posts for itself is dropped at times, and a receiver that
* switches at the top of the swing then sees the edge one time step late.
aend out_d out_end vco_beh_edge
aendmark [out_end] [out_mark] vco_beh_out
rmark out_mark vss 1e6

.model vco_beh_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model vco_beh_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model vco_beh_edge d_buffer(rise_delay={tedge} fall_delay={tedge})
.model vco_beh_out dac_bridge(out_low=0 out_high=1.8 t_rise={tedge} t_fall={tedge})
.ends vco_beh

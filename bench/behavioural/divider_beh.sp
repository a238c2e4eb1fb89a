* divider_beh: behavioural multi-modulus divider, N = 16 + P
* The state table is read from bench/behavioural/divider_beh.state relative to the
* working directory, so decks that use this block run from the project root.

.subckt divider_beh clk p0 p1 p2 p3 rst out vdd vss params: tedge=20e-12 vth=0.9

ain [clk p0 p1 p2 p3 rst] [clk_d p0_d p1_d p2_d p3_d rst_d] divider_beh_in

* P is sampled on the clock edge that raises out, so it sets the cycle that begins there
acount [p0_d p1_d p2_d p3_d] clk_d rst_d [out_d] divider_beh_count

aout [out_d] [out] divider_beh_out

* end-of-edge breakpoints, as in vco_beh
aend out_d out_end divider_beh_edge
aendmark [out_end] [out_mark] divider_beh_out
rmark out_mark vss 1e6

.model divider_beh_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)
.model divider_beh_count d_state(clk_delay=40e-12 reset_delay=40e-12 reset_state=3
+ state_file="bench/behavioural/divider_beh.state")
.model divider_beh_edge d_buffer(rise_delay={tedge} fall_delay={tedge})
.model divider_beh_out dac_bridge(out_low=0 out_high=1.8 t_rise={tedge} t_fall={tedge})
.ends divider_beh

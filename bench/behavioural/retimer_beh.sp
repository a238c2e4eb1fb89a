* retimer_beh: behavioural divider retiming, one-period delay and path swap

.subckt retimer_beh vco div swap rst pha phb vdd vss params: tedge=20e-12 vth=0.9

ain [vco div swap rst] [clk_d div_d swap_d rst_d] retimer_beh_in

* retiming to rising ring edges
afirst div_d clk_d NULL rst_d early NULL retimer_beh_ff
asecond early clk_d NULL rst_d late NULL retimer_beh_ff

* swap mux ahead of the output flops
amuxa0 [early ~swap_d] mux_a0 retimer_beh_and
amuxa1 [late swap_d] mux_a1 retimer_beh_and
amuxa [mux_a0 mux_a1] mux_a retimer_beh_or
amuxb0 [late ~swap_d] mux_b0 retimer_beh_and
amuxb1 [early swap_d] mux_b1 retimer_beh_and
amuxb [mux_b0 mux_b1] mux_b retimer_beh_or

* output flops on the same ring edges, so phb follows pha by one ring period
aflopa mux_a clk_d NULL rst_d pha_d NULL retimer_beh_ff
aflopb mux_b clk_d NULL rst_d phb_d NULL retimer_beh_ff

aout [pha_d phb_d] [pha phb] retimer_beh_out

* end-of-edge breakpoints, as in vco_beh
aenda pha_d pha_end retimer_beh_edge
aendb phb_d phb_end retimer_beh_edge
aendmark [pha_end phb_end] [pha_mark phb_mark] retimer_beh_out
rmarka pha_mark vss 1e6
rmarkb phb_mark vss 1e6

.model retimer_beh_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)
.model retimer_beh_ff d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model retimer_beh_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model retimer_beh_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model retimer_beh_edge d_buffer(rise_delay={tedge} fall_delay={tedge})
.model retimer_beh_out dac_bridge(out_low=0 out_high=1.8 t_rise={tedge} t_fall={tedge})
.ends retimer_beh

* pfd_beh: behavioural pair of tri-state phase detectors

.subckt pfd_beh ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd vss
+ params: tedge=20e-12 vth=0.9

ain [ref pha phb rst vdd] [ref_d pha_d phb_d rst_d high] pfd_beh_in

* detector A
aupa high ref_d NULL clear_a upa_d upa_n pfd_beh_ff
adna high pha_d NULL clear_a dna_d dna_n pfd_beh_ff
aboth_a [upa_d dna_d] both_a pfd_beh_reset
aclear_a [both_a rst_d] clear_a pfd_beh_or

* detector B
aupb high ref_d NULL clear_b upb_d upb_n pfd_beh_ff
adnb high phb_d NULL clear_b dnb_d dnb_n pfd_beh_ff
aboth_b [upb_d dnb_d] both_b pfd_beh_reset
aclear_b [both_b rst_d] clear_b pfd_beh_or

* late: a pulse of path A longer than 5 ns
aany_a [upa_d dna_d] any_a pfd_beh_or
await any_a any_a_old pfd_beh_late
alate [any_a any_a_old] late_d pfd_beh_and

aout [upa_d upa_n dna_d dna_n upb_d upb_n dnb_d dnb_n late_d]
+ [upa upa_b dna dna_b upb upb_b dnb dnb_b late] pfd_beh_out

* end-of-edge breakpoints, as in vco_beh
aendupa upa_d upa_end pfd_beh_edge
aenddna dna_d dna_end pfd_beh_edge
aendupb upb_d upb_end pfd_beh_edge
aenddnb dnb_d dnb_end pfd_beh_edge
aendmark [upa_end dna_end upb_end dnb_end] [upa_mark dna_mark upb_mark dnb_mark] pfd_beh_out
rmarkupa upa_mark vss 1e6
rmarkdna dna_mark vss 1e6
rmarkupb upb_mark vss 1e6
rmarkdnb dnb_mark vss 1e6

* Both outputs stay high for 130 + 10 + 10 ps after the later edge, the reset delay against a dead zone.
.model pfd_beh_reset d_and(rise_delay=130e-12 fall_delay=10e-12)
.model pfd_beh_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_ff d_dff(clk_delay=40e-12 set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model pfd_beh_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model pfd_beh_late d_buffer(rise_delay=5e-9 fall_delay=5e-9)
.model pfd_beh_edge d_buffer(rise_delay={tedge} fall_delay={tedge})
.model pfd_beh_out dac_bridge(out_low=0 out_high=1.8 t_rise={tedge} t_fall={tedge})
.ends pfd_beh

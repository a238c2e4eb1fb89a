* MIKAL loop bench: the loop logic in d_cosim at N = 24, fraction 0, DAC on
* Its settings are sources, its pulse inputs pass a logic cell's input on the
* bench supply vddb, and its outputs leave through a logic cell's output
* resistance. The library path is relative to the project root, which the
* bench's run folder links as build.

* settings
vnint0 nint0 0 0
vnint1 nint1 0 0
vnint2 nint2 0 0
vnint3 nint3 0 1
vnint4 nint4 0 1
vfrac0 frac0 0 0
vfrac1 frac1 0 0
vfrac2 frac2 0 0
vfrac3 frac3 0 0
vfrac4 frac4 0 0
vfrac5 frac5 0 0
vfrac6 frac6 0 0
vfrac7 frac7 0 0
vfrac8 frac8 0 0
vfrac9 frac9 0 0
vfrac10 frac10 0 0
vfrac11 frac11 0 0
vfrac12 frac12 0 0
vfrac13 frac13 0 0
vfrac14 frac14 0 0
vfrac15 frac15 0 0
vdac dac 0 1

* inputs, logic and outputs
von on 0 1
xpha pha pha_in vddb 0 bench_buf
xphb phb phb_in vddb 0 bench_buf
vrstn rstnsrc 0 pwl(0 0 10n 0 10.05n {vdd})
ain [pha_in phb_in rstnsrc] [pha_d phb_d rstn_d] to_logic
aset [frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ nint4 nint3 nint2 nint1 nint0 on on dac]
+ [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d] settings
aloop [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d rstn_d phb_d pha_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d] mikal_logic
aout [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d]
+ [sel15_l sel14_l sel13_l sel12_l sel11_l sel10_l sel9_l sel8_l sel7_l sel6_l sel5_l sel4_l
+ sel3_l sel2_l sel1_l sel0_l swap_l p3_l p2_l p1_l p0_l] from_logic
rsel0 sel0_l sel0 2k
rsel1 sel1_l sel1 2k
rsel2 sel2_l sel2 2k
rsel3 sel3_l sel3 2k
rsel4 sel4_l sel4 2k
rsel5 sel5_l sel5 2k
rsel6 sel6_l sel6 2k
rsel7 sel7_l sel7 2k
rsel8 sel8_l sel8 2k
rsel9 sel9_l sel9 2k
rsel10 sel10_l sel10 2k
rsel11 sel11_l sel11 2k
rsel12 sel12_l sel12 2k
rsel13 sel13_l sel13 2k
rsel14 sel14_l sel14 2k
rsel15 sel15_l sel15 2k
rswap swap_l swap 2k
rp0 p0_l p0 2k
rp1 p1_l p1 2k
rp2 p2_l p2 2k
rp3 p3_l p3 2k
.model mikal_logic d_cosim(simulation="build/cosim/mikal_loop_cosim.so" delay=10p)
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model settings adc_bridge(in_low=0.5 in_high=0.5)

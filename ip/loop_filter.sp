* loop filter with dump follower
.subckt loop_filter icp vr rst hold lp vctrl dump ib ibd vdd vss

* integrator
xamp vr sum lp out ib vdd vss opamp
xr1 out nz vss sky130_fd_pr__res_high_po w=1.41 l=50.85 $ 12 kOhm
xc1 nz sum sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 m=32 $ 40 pF
xc2 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=23.7 $ 1.2 pF

* post filter
xr3 out vctrl vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kOhm
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=19.76 m=4 $ 4 pF

* control inverters
xmhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold T-switch, pump to summing node
xmh1n icp holdb hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ under 350 Ohm in all, so icp moves about 0.1 V at 336 uA
xmh1p icp hold hm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xmh2n hm holdb sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
xmh2p hm hold sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xmh3n hm hold vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, kicks little charge into vr
xmh3p hm holdb vr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset T-switch across the feedback
xmr1n out rst rm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1p out rstb rm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2n rm rst sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2p rm rstb sum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3n rm rstb vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3p rm rst vr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump follower
* Feedback comes from dump at low frequency and from the op-amp output above about
* 30 MHz, so the isolating resistor and the reservoir capacitor stay out of the loop.
xdmp vr fb vss od ibd vdd vss opamp
xriso od dump vss sky130_fd_pr__res_high_po w=1.41 l=0.5 $ 400 Ohm, isolates the reservoir
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 m=16 $ 20 pF reservoir for the dumped charge
xrf dump fb vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm, low-frequency feedback
xcf od fb sky130_fd_pr__cap_mim_m3_1 w=25 l=10 $ 0.5 pF, high-frequency feedback

* wire estimates
cw_sum sum vss 5f
cw_out out vss 5f
cw_nz nz vss 3f
cw_hm hm vss 2f
cw_rm rm vss 2f
cw_holdb holdb vss 2f
cw_rstb rstb vss 2f
cw_od od vss 3f
cw_fb fb vss 2f
.ends loop_filter

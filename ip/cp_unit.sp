* pump unit cell

* Two gates with their sizes written out, because expanding one parameterised gate
* cost about 2 s of netlist expansion for each unit.
.subckt cp_unit_aoi_sink a1 a2 b1 b2 y vdd vss
* two mirrored pull-up branches, so paths a and b see the same stack order
xmna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa1 pa a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpa2 pa a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb1 y b1 pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb2 y b2 pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqb1 pb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqb2 pb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqa1 y a1 pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqa2 y a2 pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_na na vss 1f
cw_nb nb vss 1f
cw_pa pa vss 1f
cw_pb pb vss 1f
cw_y y vss 3f
.ends cp_unit_aoi_sink

.subckt cp_unit_aoi_source a1 a2 b1 b2 y vdd vss
* two mirrored pull-up branches, so paths a and b see the same stack order
xmna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpa1 pa a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpa2 pa a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb1 y b1 pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb2 y b2 pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqb1 pb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqb2 pb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqa1 y a1 pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmqa2 y a2 pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_na na vss 1f
cw_nb nb vss 1f
cw_pa pa vss 1f
cw_pb pb vss 1f
cw_y y vss 3f
.ends cp_unit_aoi_source

.subckt cp_unit upa upa_b dna dna_b upb upb_b dnb dnb_b sel sel_b mute out dump vbn vbp vcn vcp vdd vss

* path mux
* Each switch closes faster than it opens, so the two legs overlap briefly and the current
* source's drain never floats.
xsink_out upa_b sel_b upb_b sel gn_out vdd vss cp_unit_aoi_sink
xsink_dump upa sel_b upb sel gn_dump vdd vss cp_unit_aoi_sink
xsource_out dna sel_b dnb sel gp_out vdd vss cp_unit_aoi_source
xsource_dump dna_b sel_b dnb_b sel gp_dump vdd vss cp_unit_aoi_source

* mute inverter
xmmute_n mute_b mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xmmute_p mute_b mute vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static

* sink
* Each leg has its own cascode on vcn above its switch, so tn sits at vcn less one gate
* voltage whichever leg conducts and the pulse leaves no charge on it that depends on icp.
xrn sn vss vss sky130_fd_pr__res_high_po w=1 l=28 $ 9.5 kOhm, 0.2 V at 21 uA
xmn tn vbn sn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 4 um for output resistance
xmsn_out xn gn_out tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, under 10 mV on
xmsn_dump yn gn_dump tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, under 10 mV on
xmkn_out zn vcn xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.35 for output resistance, narrow for little gate charge on vcn
xmkn_dump dump vcn yn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the out leg
xmen_out out mute_b zn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mute opens the out leg
xmmn_dump yn mute tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mute bypass into the dump leg
xmhn_out dump mute zn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds zn at Vr while muted

* The node under each cascode floats while its leg is off, about 0.2 V from where it sits
* when the leg conducts. A dummy driven like the other leg's switch carries it across as the
* leg closes, so the source's drain, which recovers slowly, loses little charge to it.
xmdn_out xn gn_dump xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the switch, its channel charge carries xn to its on level as the leg closes
xmdn_dump yn gn_out yn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmdn_out

* source
xrp vdd sp vdd sky130_fd_pr__res_high_po w=1 l=28 $ 9.5 kOhm, 0.2 V at 21 uA
xmp tp vbp sp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32 $ lvt and wide for headroom at 1.1 V out at ss
xmsp_out xp gp_out tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, under 30 mV on
xmsp_dump yp gp_dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, under 30 mV on
xmkp_out zp vcp xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest lvt pfet, narrow for little gate charge on vcp
xmkp_dump dump vcp yp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the out leg
xmep_out out mute zp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mute opens the out leg
xmmp_dump yp mute_b tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mute bypass into the dump leg
xmhp_out dump mute_b zp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds zp at Vr while muted

* dummies as in the sink
xmdp_out xp gp_dump xp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the switch, the source's drain recovers slowest
xmdp_dump yp gp_out yp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmdp_out

cw_tn tn vss 3f
cw_tp tp vss 3f
cw_xn xn vss 2f
cw_yn yn vss 2f
cw_zn zn vss 2f
cw_xp xp vss 2f
cw_yp yp vss 2f
cw_zp zp vss 2f
cw_sn sn vss 2f
cw_sp sp vss 2f
cw_mute mute_b vss 2f
.ends cp_unit

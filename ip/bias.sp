* pump and op-amp bias

.subckt bias_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias_inv

.subckt bias_nor2 a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias_nor2

* one level of a tap tree: a goes to y1 when s = 1, else to y0
.subckt bias_sel a y0 y1 s s_b vss wn=0.42
xm0 y0 s_b a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xm1 y1 s a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bias_sel

.subckt bias_tg a y s s_b vdd vss
xmn y s a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y s_b a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias_tg

.subckt bias en vrsel0 vrsel1 trim0 trim1 trim2 trim3 trim4 vbn_cp vbp_cp ib_op ib_dump vr vdd vss

* control inputs
xen en en_b vdd vss bias_inv
xtrim0 trim0 trim0_b vdd vss bias_inv
xtrim1 trim1 trim1_b vdd vss bias_inv
xtrim2 trim2 trim2_b vdd vss bias_inv
xtrim3 trim3 trim3_b vdd vss bias_inv
xtrim4 trim4 trim4_b vdd vss bias_inv

* beta multiplier
xmc1 vbn_core vbn_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmc2 vbp_core vbn_core sc2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four units
xrc sc2 vss vss sky130_fd_pr__res_high_po w=1 l=44 $ sets about 5 uA
xmc3 vbn_core vbp_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, both stacks fit in 1.71 V
xmc4 vbp_core vbp_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, both stacks fit in 1.71 V

* start-up
xmst_pu st en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, under 0.5 uA
xmst_pd st vbn_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins once the core runs
xmst_off st en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmst_kick vbp_core st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the core out of its zero state
xmoff_p vbp_core en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_n vbn_core en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* op-amp bias outputs
xmib_op ib_op vbp_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 10 uA
xmib_dump ib_dump vbp_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 10 uA

* reference ladder, k VDD taps
xmlad_en lad18 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1% of the ladder
xmlad_off lad18 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the ladder when off, against the top switch's leakage at ff and 105 C
xrlad0 lad1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad1 lad2 lad1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad2 lad3 lad2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad3 lad4 lad3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad4 lad5 lad4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad5 lad6 lad5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad6 lad7 lad6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad7 lad8 lad7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad8 lad9 lad8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad9 lad10 lad9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad10 lad11 lad10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad11 lad12 lad11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad12 lad13 lad12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad13 lad14 lad13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad14 lad15 lad14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad15 lad16 lad15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad16 lad17 lad16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units
xrlad17 lad18 lad17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ 50 kOhm, equal units

* Vr select
xvrsel1 vrsel1 vrsel1_b vdd vss bias_inv
xvr09 vrsel0 vrsel1 pick09 vdd vss bias_nor2
xvr11 vrsel0 vrsel1_b pick11 vdd vss bias_nor2
xvrsel0 vrsel0 vrsel0_b vdd vss bias_inv
xpick09 pick09 pick09_b vdd vss bias_inv
xpick11 pick11 pick11_b vdd vss bias_inv
xtg07 lad7 vr vrsel0 vrsel0_b vdd vss bias_tg
xtg09 lad9 vr pick09 pick09_b vdd vss bias_tg
xtg11 lad11 vr pick11 pick11_b vdd vss bias_tg
xcvr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters ladder noise above 400 kHz

* V-to-I amplifier, pfet input for a 0.5 V common mode
xmot tail vbp_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA
xmi1 o1 sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, the offset must not drift with the trim
xmi2 vgp lad5 tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, the offset must not drift with the trim
xml1 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
xml2 vgp o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
xcc vgp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, dominant pole
xmoff_g vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpass force vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the 1:4 mirror

* trim string, R(k) = R(31) r^(31-k) with r = 6^(1/31)
xrs31 t31 vss vss sky130_fd_pr__res_high_po w=0.5 l=140.61
xrs30 t30 t31 vss sky130_fd_pr__res_high_po w=0.5 l=7.40
xrs29 t29 t30 vss sky130_fd_pr__res_high_po w=0.5 l=7.91
xrs28 t28 t29 vss sky130_fd_pr__res_high_po w=0.5 l=8.44
xrs27 t27 t28 vss sky130_fd_pr__res_high_po w=0.5 l=9.01
xrs26 t26 t27 vss sky130_fd_pr__res_high_po w=0.5 l=9.61
xrs25 t25 t26 vss sky130_fd_pr__res_high_po w=0.5 l=10.25
xrs24 t24 t25 vss sky130_fd_pr__res_high_po w=0.5 l=10.92
xrs23 t23 t24 vss sky130_fd_pr__res_high_po w=0.5 l=11.64
xrs22 t22 t23 vss sky130_fd_pr__res_high_po w=0.5 l=12.40
xrs21 t21 t22 vss sky130_fd_pr__res_high_po w=0.5 l=13.20
xrs20 t20 t21 vss sky130_fd_pr__res_high_po w=0.5 l=14.05
xrs19 t19 t20 vss sky130_fd_pr__res_high_po w=0.5 l=14.95
xrs18 t18 t19 vss sky130_fd_pr__res_high_po w=0.5 l=15.91
xrs17 t17 t18 vss sky130_fd_pr__res_high_po w=0.5 l=16.92
xrs16 t16 t17 vss sky130_fd_pr__res_high_po w=0.5 l=17.99
xrs15 t15 t16 vss sky130_fd_pr__res_high_po w=0.5 l=19.13
xrs14 t14 t15 vss sky130_fd_pr__res_high_po w=0.5 l=20.33
xrs13 t13 t14 vss sky130_fd_pr__res_high_po w=0.5 l=21.61
xrs12 t12 t13 vss sky130_fd_pr__res_high_po w=0.5 l=22.96
xrs11 t11 t12 vss sky130_fd_pr__res_high_po w=0.5 l=24.40
xrs10 t10 t11 vss sky130_fd_pr__res_high_po w=0.5 l=25.92
xrs9 t9 t10 vss sky130_fd_pr__res_high_po w=0.5 l=27.53
xrs8 t8 t9 vss sky130_fd_pr__res_high_po w=0.5 l=29.23
xrs7 t7 t8 vss sky130_fd_pr__res_high_po w=0.5 l=31.04
xrs6 t6 t7 vss sky130_fd_pr__res_high_po w=0.5 l=32.96
xrs5 t5 t6 vss sky130_fd_pr__res_high_po w=0.5 l=34.99
xrs4 t4 t5 vss sky130_fd_pr__res_high_po w=0.5 l=37.14
xrs3 t3 t4 vss sky130_fd_pr__res_high_po w=0.5 l=39.42
xrs2 t2 t3 vss sky130_fd_pr__res_high_po w=0.5 l=41.84
xrs1 t1 t2 vss sky130_fd_pr__res_high_po w=0.5 l=44.40
xrs0 t0 t1 vss sky130_fd_pr__res_high_po w=0.5 l=47.11

* force and sense trees, trim4 at the root
xf0_0 force f0_0 f0_1 trim4 trim4_b vss bias_sel wn=1
xf1_0 f0_0 f1_0 f1_1 trim3 trim3_b vss bias_sel wn=1
xf1_1 f0_1 f1_2 f1_3 trim3 trim3_b vss bias_sel wn=1
xf2_0 f1_0 f2_0 f2_1 trim2 trim2_b vss bias_sel wn=1
xf2_1 f1_1 f2_2 f2_3 trim2 trim2_b vss bias_sel wn=1
xf2_2 f1_2 f2_4 f2_5 trim2 trim2_b vss bias_sel wn=1
xf2_3 f1_3 f2_6 f2_7 trim2 trim2_b vss bias_sel wn=1
xf3_0 f2_0 f3_0 f3_1 trim1 trim1_b vss bias_sel wn=1
xf3_1 f2_1 f3_2 f3_3 trim1 trim1_b vss bias_sel wn=1
xf3_2 f2_2 f3_4 f3_5 trim1 trim1_b vss bias_sel wn=1
xf3_3 f2_3 f3_6 f3_7 trim1 trim1_b vss bias_sel wn=1
xf3_4 f2_4 f3_8 f3_9 trim1 trim1_b vss bias_sel wn=1
xf3_5 f2_5 f3_10 f3_11 trim1 trim1_b vss bias_sel wn=1
xf3_6 f2_6 f3_12 f3_13 trim1 trim1_b vss bias_sel wn=1
xf3_7 f2_7 f3_14 f3_15 trim1 trim1_b vss bias_sel wn=1
xf4_0 f3_0 t0 t1 trim0 trim0_b vss bias_sel wn=1
xf4_1 f3_1 t2 t3 trim0 trim0_b vss bias_sel wn=1
xf4_2 f3_2 t4 t5 trim0 trim0_b vss bias_sel wn=1
xf4_3 f3_3 t6 t7 trim0 trim0_b vss bias_sel wn=1
xf4_4 f3_4 t8 t9 trim0 trim0_b vss bias_sel wn=1
xf4_5 f3_5 t10 t11 trim0 trim0_b vss bias_sel wn=1
xf4_6 f3_6 t12 t13 trim0 trim0_b vss bias_sel wn=1
xf4_7 f3_7 t14 t15 trim0 trim0_b vss bias_sel wn=1
xf4_8 f3_8 t16 t17 trim0 trim0_b vss bias_sel wn=1
xf4_9 f3_9 t18 t19 trim0 trim0_b vss bias_sel wn=1
xf4_10 f3_10 t20 t21 trim0 trim0_b vss bias_sel wn=1
xf4_11 f3_11 t22 t23 trim0 trim0_b vss bias_sel wn=1
xf4_12 f3_12 t24 t25 trim0 trim0_b vss bias_sel wn=1
xf4_13 f3_13 t26 t27 trim0 trim0_b vss bias_sel wn=1
xf4_14 f3_14 t28 t29 trim0 trim0_b vss bias_sel wn=1
xf4_15 f3_15 t30 t31 trim0 trim0_b vss bias_sel wn=1
xs0_0 sense s0_0 s0_1 trim4 trim4_b vss bias_sel wn=0.42
xs1_0 s0_0 s1_0 s1_1 trim3 trim3_b vss bias_sel wn=0.42
xs1_1 s0_1 s1_2 s1_3 trim3 trim3_b vss bias_sel wn=0.42
xs2_0 s1_0 s2_0 s2_1 trim2 trim2_b vss bias_sel wn=0.42
xs2_1 s1_1 s2_2 s2_3 trim2 trim2_b vss bias_sel wn=0.42
xs2_2 s1_2 s2_4 s2_5 trim2 trim2_b vss bias_sel wn=0.42
xs2_3 s1_3 s2_6 s2_7 trim2 trim2_b vss bias_sel wn=0.42
xs3_0 s2_0 s3_0 s3_1 trim1 trim1_b vss bias_sel wn=0.42
xs3_1 s2_1 s3_2 s3_3 trim1 trim1_b vss bias_sel wn=0.42
xs3_2 s2_2 s3_4 s3_5 trim1 trim1_b vss bias_sel wn=0.42
xs3_3 s2_3 s3_6 s3_7 trim1 trim1_b vss bias_sel wn=0.42
xs3_4 s2_4 s3_8 s3_9 trim1 trim1_b vss bias_sel wn=0.42
xs3_5 s2_5 s3_10 s3_11 trim1 trim1_b vss bias_sel wn=0.42
xs3_6 s2_6 s3_12 s3_13 trim1 trim1_b vss bias_sel wn=0.42
xs3_7 s2_7 s3_14 s3_15 trim1 trim1_b vss bias_sel wn=0.42
xs4_0 s3_0 t0 t1 trim0 trim0_b vss bias_sel wn=0.42
xs4_1 s3_1 t2 t3 trim0 trim0_b vss bias_sel wn=0.42
xs4_2 s3_2 t4 t5 trim0 trim0_b vss bias_sel wn=0.42
xs4_3 s3_3 t6 t7 trim0 trim0_b vss bias_sel wn=0.42
xs4_4 s3_4 t8 t9 trim0 trim0_b vss bias_sel wn=0.42
xs4_5 s3_5 t10 t11 trim0 trim0_b vss bias_sel wn=0.42
xs4_6 s3_6 t12 t13 trim0 trim0_b vss bias_sel wn=0.42
xs4_7 s3_7 t14 t15 trim0 trim0_b vss bias_sel wn=0.42
xs4_8 s3_8 t16 t17 trim0 trim0_b vss bias_sel wn=0.42
xs4_9 s3_9 t18 t19 trim0 trim0_b vss bias_sel wn=0.42
xs4_10 s3_10 t20 t21 trim0 trim0_b vss bias_sel wn=0.42
xs4_11 s3_11 t22 t23 trim0 trim0_b vss bias_sel wn=0.42
xs4_12 s3_12 t24 t25 trim0 trim0_b vss bias_sel wn=0.42
xs4_13 s3_13 t26 t27 trim0 trim0_b vss bias_sel wn=0.42
xs4_14 s3_14 t28 t29 trim0 trim0_b vss bias_sel wn=0.42
xs4_15 s3_15 t30 t31 trim0 trim0_b vss bias_sel wn=0.42

* pump replicas
xmmir vbn_cp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ four units
xmrcas_n vbn_cp vcn_rep rep_xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the unit's cascode
xmrsw_n rep_xn vdd rep_tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the unit's switch
xmrep_n rep_tn vbn_cp rep_sn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ as the unit's sink
xrrep_n rep_sn vss vss sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's sink
xmcopy_sw vbp_cp vcn_rep copy_tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the unit's cascode, so the copy's drain sits where the unit's does
xmcopy copy_tn vbn_cp copy_sn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ one unit's sink current
xrcopy copy_sn vss vss sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's sink
xmrsw_p vbp_cp vss rep_tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the unit's switch
xmrep_p rep_tp vbp_cp rep_sp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32 $ as the unit's source
xrrep_p vdd rep_sp vdd sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's source

* cascode level for the replicas
* The unit's sink drain sits on this level less one cascode gate voltage, which moves with the
* trim code, so the replicas must sit there too or the trim steps pick up the sink's output
* conductance.
xmmir_lev vcn_rep vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ four units, one pump unit's current
xmlev vcn_rep vcn_rep lev_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pump's level diode
xrlev lev_s vss vss sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's sink

* off
xmoff_vbn vbn_cp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_vbp vbp_cp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

cw_en_b en_b vss 2f
cw_vbn_core vbn_core vss 2f
cw_vbp_core vbp_core vss 2f
cw_sc2 sc2 vss 2f
cw_st st vss 2f
cw_tail tail vss 2f
cw_o1 o1 vss 2f
cw_vgp vgp vss 2f
cw_force force vss 2f
cw_sense sense vss 2f
cw_rep_tn rep_tn vss 2f
cw_rep_xn rep_xn vss 2f
cw_vcn_rep vcn_rep vss 2f
cw_lev_s lev_s vss 2f
cw_rep_sn rep_sn vss 2f
cw_copy_tn copy_tn vss 2f
cw_copy_sn copy_sn vss 2f
cw_rep_tp rep_tp vss 2f
cw_rep_sp rep_sp vss 2f
.ends bias

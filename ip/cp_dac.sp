* sixteen pump units with their select drivers

.subckt cp_dac_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_dac_inv

* cascode gate levels
* A unit-current copy runs through a diode with its own degeneration resistor, so each level
* follows the trim code, the resistor corner and the cascodes' threshold. The diode is longer
* than the cascodes, which leaves the current source about 0.15 V (code 0) to 0.4 V (code 31)
* above its resistor.
.subckt cp_dac_levels vbn vbp vcn vcp vdd vss
xrp vdd sp vdd sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's source
xmp vcn vbp sp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32 $ as the unit's source
xmdn vcn vcn sdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt as the cascodes
xrdn sdn vss vss sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's sink
xcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7 pF, holds vcn against the cascodes' gate kicks
xrn sn vss vss sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's sink
xmn vcp vbn sn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ as the unit's sink
xmdp vcp vcp sdp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt as the cascodes
xrdp vdd sdp vdd sky130_fd_pr__res_high_po w=1 l=28 $ as the unit's source
xcp vdd vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7 pF, holds vcp against the cascodes' gate kicks
cw_vcn vcn vss 35f
cw_vcp vcp vss 35f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_sdn sdn vss 2f
cw_sdp sdp vss 2f
.ends cp_dac_levels

.subckt cp_dac upa upa_b dna dna_b upb upb_b dnb dnb_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 mute out dump vbn vbp vdd vss

* cascode levels
xlevels vbn vbp vcn vcp vdd vss cp_dac_levels

* unit 0
xsel0_a sel0 sel0_n vdd vss cp_dac_inv
xsel0_b sel0_n sel0_p vdd vss cp_dac_inv
xsel0_c sel0_p sel0_m vdd vss cp_dac_inv
xu0 upa upa_b dna dna_b upb upb_b dnb dnb_b sel0_p sel0_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 1
xsel1_a sel1 sel1_n vdd vss cp_dac_inv
xsel1_b sel1_n sel1_p vdd vss cp_dac_inv
xsel1_c sel1_p sel1_m vdd vss cp_dac_inv
xu1 upa upa_b dna dna_b upb upb_b dnb dnb_b sel1_p sel1_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 2
xsel2_a sel2 sel2_n vdd vss cp_dac_inv
xsel2_b sel2_n sel2_p vdd vss cp_dac_inv
xsel2_c sel2_p sel2_m vdd vss cp_dac_inv
xu2 upa upa_b dna dna_b upb upb_b dnb dnb_b sel2_p sel2_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 3
xsel3_a sel3 sel3_n vdd vss cp_dac_inv
xsel3_b sel3_n sel3_p vdd vss cp_dac_inv
xsel3_c sel3_p sel3_m vdd vss cp_dac_inv
xu3 upa upa_b dna dna_b upb upb_b dnb dnb_b sel3_p sel3_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 4
xsel4_a sel4 sel4_n vdd vss cp_dac_inv
xsel4_b sel4_n sel4_p vdd vss cp_dac_inv
xsel4_c sel4_p sel4_m vdd vss cp_dac_inv
xu4 upa upa_b dna dna_b upb upb_b dnb dnb_b sel4_p sel4_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 5
xsel5_a sel5 sel5_n vdd vss cp_dac_inv
xsel5_b sel5_n sel5_p vdd vss cp_dac_inv
xsel5_c sel5_p sel5_m vdd vss cp_dac_inv
xu5 upa upa_b dna dna_b upb upb_b dnb dnb_b sel5_p sel5_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 6
xsel6_a sel6 sel6_n vdd vss cp_dac_inv
xsel6_b sel6_n sel6_p vdd vss cp_dac_inv
xsel6_c sel6_p sel6_m vdd vss cp_dac_inv
xu6 upa upa_b dna dna_b upb upb_b dnb dnb_b sel6_p sel6_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 7
xsel7_a sel7 sel7_n vdd vss cp_dac_inv
xsel7_b sel7_n sel7_p vdd vss cp_dac_inv
xsel7_c sel7_p sel7_m vdd vss cp_dac_inv
xu7 upa upa_b dna dna_b upb upb_b dnb dnb_b sel7_p sel7_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 8
xsel8_a sel8 sel8_n vdd vss cp_dac_inv
xsel8_b sel8_n sel8_p vdd vss cp_dac_inv
xsel8_c sel8_p sel8_m vdd vss cp_dac_inv
xu8 upa upa_b dna dna_b upb upb_b dnb dnb_b sel8_p sel8_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 9
xsel9_a sel9 sel9_n vdd vss cp_dac_inv
xsel9_b sel9_n sel9_p vdd vss cp_dac_inv
xsel9_c sel9_p sel9_m vdd vss cp_dac_inv
xu9 upa upa_b dna dna_b upb upb_b dnb dnb_b sel9_p sel9_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 10
xsel10_a sel10 sel10_n vdd vss cp_dac_inv
xsel10_b sel10_n sel10_p vdd vss cp_dac_inv
xsel10_c sel10_p sel10_m vdd vss cp_dac_inv
xu10 upa upa_b dna dna_b upb upb_b dnb dnb_b sel10_p sel10_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 11
xsel11_a sel11 sel11_n vdd vss cp_dac_inv
xsel11_b sel11_n sel11_p vdd vss cp_dac_inv
xsel11_c sel11_p sel11_m vdd vss cp_dac_inv
xu11 upa upa_b dna dna_b upb upb_b dnb dnb_b sel11_p sel11_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 12
xsel12_a sel12 sel12_n vdd vss cp_dac_inv
xsel12_b sel12_n sel12_p vdd vss cp_dac_inv
xsel12_c sel12_p sel12_m vdd vss cp_dac_inv
xu12 upa upa_b dna dna_b upb upb_b dnb dnb_b sel12_p sel12_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 13
xsel13_a sel13 sel13_n vdd vss cp_dac_inv
xsel13_b sel13_n sel13_p vdd vss cp_dac_inv
xsel13_c sel13_p sel13_m vdd vss cp_dac_inv
xu13 upa upa_b dna dna_b upb upb_b dnb dnb_b sel13_p sel13_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 14
xsel14_a sel14 sel14_n vdd vss cp_dac_inv
xsel14_b sel14_n sel14_p vdd vss cp_dac_inv
xsel14_c sel14_p sel14_m vdd vss cp_dac_inv
xu14 upa upa_b dna dna_b upb upb_b dnb dnb_b sel14_p sel14_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* unit 15
xsel15_a sel15 sel15_n vdd vss cp_dac_inv
xsel15_b sel15_n sel15_p vdd vss cp_dac_inv
xsel15_c sel15_p sel15_m vdd vss cp_dac_inv
xu15 upa upa_b dna dna_b upb upb_b dnb dnb_b sel15_p sel15_m mute out dump vbn vbp vcn vcp vdd vss cp_unit

* wiring across the array, about 350 um
cw_upa upa vss 35f
cw_upa_b upa_b vss 35f
cw_dna dna vss 35f
cw_dna_b dna_b vss 35f
cw_upb upb vss 35f
cw_upb_b upb_b vss 35f
cw_dnb dnb vss 35f
cw_dnb_b dnb_b vss 35f
cw_out out vss 35f
cw_dump dump vss 35f
cw_vbn vbn vss 35f
cw_vbp vbp vss 35f
cw_mute mute vss 35f
cw_sel0_n sel0_n vss 2f
cw_sel0_p sel0_p vss 3f
cw_sel0_m sel0_m vss 3f
cw_sel1_n sel1_n vss 2f
cw_sel1_p sel1_p vss 3f
cw_sel1_m sel1_m vss 3f
cw_sel2_n sel2_n vss 2f
cw_sel2_p sel2_p vss 3f
cw_sel2_m sel2_m vss 3f
cw_sel3_n sel3_n vss 2f
cw_sel3_p sel3_p vss 3f
cw_sel3_m sel3_m vss 3f
cw_sel4_n sel4_n vss 2f
cw_sel4_p sel4_p vss 3f
cw_sel4_m sel4_m vss 3f
cw_sel5_n sel5_n vss 2f
cw_sel5_p sel5_p vss 3f
cw_sel5_m sel5_m vss 3f
cw_sel6_n sel6_n vss 2f
cw_sel6_p sel6_p vss 3f
cw_sel6_m sel6_m vss 3f
cw_sel7_n sel7_n vss 2f
cw_sel7_p sel7_p vss 3f
cw_sel7_m sel7_m vss 3f
cw_sel8_n sel8_n vss 2f
cw_sel8_p sel8_p vss 3f
cw_sel8_m sel8_m vss 3f
cw_sel9_n sel9_n vss 2f
cw_sel9_p sel9_p vss 3f
cw_sel9_m sel9_m vss 3f
cw_sel10_n sel10_n vss 2f
cw_sel10_p sel10_p vss 3f
cw_sel10_m sel10_m vss 3f
cw_sel11_n sel11_n vss 2f
cw_sel11_p sel11_p vss 3f
cw_sel11_m sel11_m vss 3f
cw_sel12_n sel12_n vss 2f
cw_sel12_p sel12_p vss 3f
cw_sel12_m sel12_m vss 3f
cw_sel13_n sel13_n vss 2f
cw_sel13_p sel13_p vss 3f
cw_sel13_m sel13_m vss 3f
cw_sel14_n sel14_n vss 2f
cw_sel14_p sel14_p vss 3f
cw_sel14_m sel14_m vss 3f
cw_sel15_n sel15_n vss 2f
cw_sel15_p sel15_p vss 3f
cw_sel15_m sel15_m vss 3f
.ends cp_dac

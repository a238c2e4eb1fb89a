* dual tri-state phase-frequency detector

.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 lnn=0.15 lpp=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lnn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cw_n1 n1 vss 1f
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cw_p1 p1 vss 1f
.ends pfd_nor2

.subckt pfd_tg a y en en_b vdd vss
xmn y en a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y en_b a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd_tg

* rising-edge flip-flop with its input tied high and an asynchronous clear
.subckt pfd_dff clk r r_b q busy vdd vss
xckb clk ckb vdd vss pfd_inv
xck ckb ck vdd vss pfd_inv
xmset m ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master follows d = 1 while clk is low
xmaster m r_b mb vdd vss pfd_nand2
xmfb mb mfb vdd vss pfd_inv
xtg_master mfb m ck ckb vdd vss pfd_tg
xtg_slave mb s ck ckb vdd vss pfd_tg
xslave s r q vdd vss pfd_nor2 wn=0.84 wp=2.52
xsfb q sfb vdd vss pfd_inv
xtg_hold sfb s ckb ck vdd vss pfd_tg
xbusy s busy vdd vss pfd_inv
cw_ckb ckb vss 2f
cw_ck ck vss 2f
cw_m m vss 2f
cw_mb mb vss 2f
cw_mfb mfb vss 2f
cw_s s vss 2f
cw_q q vss 2f
cw_sfb sfb vss 2f
cw_busy busy vss 2f
.ends pfd_dff

* true and complement line drivers
.subckt pfd_drv q out out_b vdd vss
xt1 q t1 vdd vss pfd_inv
xc1 q c1 vdd vss vdd vss pfd_tg
xt2 t1 t2 vdd vss pfd_inv wn=0.64 wp=1.26
xc2 c1 c2 vdd vss pfd_inv wn=0.64 wp=1.26
xkt t2 c2 vdd vss pfd_inv
xkc c2 t2 vdd vss pfd_inv
xt3 t2 t3 vdd vss pfd_inv wn=1.0 wp=2.0
xc3 c2 c3 vdd vss pfd_inv wn=1.0 wp=2.0
xt4 t3 out vdd vss pfd_inv wn=3.0 wp=7.0
xc4 c3 out_b vdd vss pfd_inv wn=3.0 wp=7.0
cw_t1 t1 vss 2f
cw_c1 c1 vss 2f
cw_t2 t2 vss 2f
cw_c2 c2 vss 2f
cw_t3 t3 vss 2f
cw_c3 c3 vss 2f
.ends pfd_drv

.subckt pfd_core ref div rst_b up up_b dn dn_b qu qd vdd vss
xff_up ref r r_b qu busy_up vdd vss pfd_dff
xff_dn div r r_b qd busy_dn vdd vss pfd_dff
xboth busy_up busy_dn both_b vdd vss pfd_nand2
xd1 both_b d1 vdd vss pfd_inv lnn=0.5 lpp=0.5 $ long, so the pump switches finish steering
xd2 d1 d2 vdd vss pfd_inv lnn=0.5 lpp=0.5 $ within the reset pulse (about 0.57 ns at tt)
xclr d2 rst_b r vdd vss pfd_nand2 wn=1.26 wp=1.68
xclr_b r r_b vdd vss pfd_inv wn=0.84 wp=1.68
xdrv_up qu up up_b vdd vss pfd_drv
xdrv_dn qd dn dn_b vdd vss pfd_drv
cw_both both_b vss 2f
cw_d1 d1 vss 2f
cw_d2 d2 vss 2f
cw_r r vss 3f
cw_r_b r_b vss 3f
.ends pfd_core

.subckt pfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd vss
xrst rst rst_b vdd vss pfd_inv
xa ref pha rst_b upa upa_b dna dna_b qua qda vdd vss pfd_core
xb ref phb rst_b upb upb_b dnb dnb_b qub qdb vdd vss pfd_core

* late flag. The kit's res_xhigh_po carries voltage coefficients that allow a
* second DC solution with rc near -255 V, which the loop's placement deck found
* with the drawn retimer; the nodeset keeps the operating point off it.
.nodeset v(rc)=0 v(ramp)=0
xany qua qda idle vdd vss pfd_nor2
xmch rc idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small next to the resistor
xrlate rc ramp vss sky130_fd_pr__res_xhigh_po w=0.35 l=16 $ with cramp, 5 ns to mid-rail at tt and 3.8 ns at the fastest crossing, above the widest pulse in lock
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xmdis ramp idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears the ramp at pulse end
xsq ramp ramp_b vdd vss pfd_inv
xlate idle ramp_b late_raw vdd vss pfd_nor2
xlb late_raw late_b vdd vss pfd_inv
xlo late_b late vdd vss pfd_inv wn=0.84 wp=1.68
cw_rst_b rst_b vss 3f
cw_idle idle vss 2f
cw_rc rc vss 2f
cw_ramp_b ramp_b vss 2f
cw_late_raw late_raw vss 2f
cw_late_b late_b vss 2f
.ends pfd

* cp_dac_beh: behavioural 16-unit pump DAC
* The units mirror the bias by a square law, I = kmirror/2 (vgs - vt)^2, with the
* same vt and kmirror as bias_beh. Every switch pair steers linearly with its
* differential input, so the charge of a pulse is exact on the ramps.

.subckt cp_dac_beh upa upa_b dna dna_b upb upb_b dnb dnb_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mute out dump vbn vbp vdd vss params: vt=0.45 kmirror=200e-6 vlogic=1.8

* unit currents in uA
bisink isink vss v = {0.5e6*kmirror}*max(v(vbn,vss) - {vt}, 0)*max(v(vbn,vss) - {vt}, 0)
bisource isource vss v = {0.5e6*kmirror}*max(v(vdd,vbp) - {vt}, 0)*max(v(vdd,vbp) - {vt}, 0)

* share of each path steered to out
eua ua vss poly(1) upa upa_b 0.5 {0.5/vlogic}
eda da vss poly(1) dna dna_b 0.5 {0.5/vlogic}
eub ub vss poly(1) upb upb_b 0.5 {0.5/vlogic}
edb db vss poly(1) dnb dnb_b 0.5 {0.5/vlogic}
eon on vss poly(1) mute vss 1 {-1/vlogic}

* units on path B
enb nb vss poly(16) sel0 vss sel1 vss sel2 vss sel3 vss sel4 vss sel5 vss sel6 vss sel7 vss
+ sel8 vss sel9 vss sel10 vss sel11 vss sel12 vss sel13 vss sel14 vss sel15 vss 0
+ {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic}
+ {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic} {1/vlogic}

* units steered to out, sink (up) and source (dn)
bnup nup vss v = v(on,vss)*((16 - v(nb,vss))*v(ua,vss) + v(nb,vss)*v(ub,vss))
bndn ndn vss v = v(on,vss)*((16 - v(nb,vss))*v(da,vss) + v(nb,vss)*v(db,vss))

* Up sinks from the summing node and dn sources into it. The rest goes to dump.
bsinkout out vss i = 1e-6*v(isink,vss)*v(nup,vss)
bsinkdump dump vss i = 1e-6*v(isink,vss)*(16 - v(nup,vss))
bsourceout vdd out i = 1e-6*v(isource,vss)*v(ndn,vss)
bsourcedump vdd dump i = 1e-6*v(isource,vss)*(16 - v(ndn,vss))
.ends cp_dac_beh

* bias_beh: behavioural bias, pump reference and Vr
* vbn_cp and vbp_cp carry the unit current as the gate voltage of a square-law
* mirror (vt, kmirror as in cp_dac_beh). A nonzero iunit overrides the trim code.

.subckt bias_beh en vrsel0 vrsel1 trim0 trim1 trim2 trim3 trim4
+ vbn_cp vbp_cp ib_op ib_dump vr vdd vss params: vt=0.45 kmirror=200e-6 iunit=0

ben enable vss v = u(v(en,vss) - 0.9)
bcode code vss v = u(v(trim0,vss)-0.9) + 2*u(v(trim1,vss)-0.9) + 4*u(v(trim2,vss)-0.9)
+ + 8*u(v(trim3,vss)-0.9) + 16*u(v(trim4,vss)-0.9)

* unit current in uA, 3.5 uA at code 0 to 21 uA at code 31 in equal ratios
bunit unit vss v = {iunit} > 0 ? {iunit*1e6} : 3.5*exp(v(code,vss)*{log(6)/31})

bvbn vbn_cp vss v = v(enable,vss)*({vt} + sqrt(2e-6*v(unit,vss)/{kmirror}))
bvbp vbp_cp vss v = v(vdd,vss) - v(enable,vss)*({vt} + sqrt(2e-6*v(unit,vss)/{kmirror}))

* Vr ladder taps
bvr vr vss v = v(enable,vss)*(0.9 - 0.2*u(v(vrsel0,vss)-0.9)*(1 - u(v(vrsel1,vss)-0.9))
+ + 0.2*u(v(vrsel1,vss)-0.9)*(1 - u(v(vrsel0,vss)-0.9)))

* op-amp bias currents
biop vdd ib_op i = 10e-6*v(enable,vss)
bidump vdd ib_dump i = 10e-6*v(enable,vss)
.ends bias_beh

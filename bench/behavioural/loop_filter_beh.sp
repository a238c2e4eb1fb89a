* loop_filter_beh: behavioural active loop filter
* The op-amp has one pole at GBW/A0 and an ideal output limited to the rails
* less 0.1 V. lp cuts its transconductance tenfold.

.subckt loop_filter_beh icp vr rst hold lp vctrl dump ib ibd vdd vss
+ params: r1=12e3 c1=40e-12 c2=1.2e-12 r3=1e3 c3=4e-12 gbw=100e6 a0=1e4 cint=1e-12

* pump input T-switch, open on hold with its middle at Vr
shold1 icp mid vss hold loop_filter_beh_low
shold2 mid sum vss hold loop_filter_beh_low
shold3 mid vr hold vss loop_filter_beh_high
* icp would float on hold
rkeep icp vr 1e9

* feedback network
rr1 opout n1 {r1}
cc1 n1 sum {c1}
cc2 opout sum {c2}
sreset opout sum rst vss loop_filter_beh_high

* op-amp, inverting input on the summing node
bgm vr internal i = {2*3.141592653589793*gbw*cint}*(1 - 0.9*u(v(lp,vss) - 0.9))*v(vr,sum)
rout internal vr {a0/(2*3.141592653589793*gbw*cint)}
cint internal vr {cint}
bout opout vss v = max(v(vss) + 0.1, min(v(vdd) - 0.1, v(internal)))

* post filter
rr3 opout vctrl {r3}
cc3 vctrl vss {c3}

* dump follower at Vr
edump dump vss vr vss 1

* bias inputs into diode loads
rib ib vss 60e3
ribd ibd vss 60e3

* The switches close on a high or on a low control, the latter by reversed control nodes.
.model loop_filter_beh_high sw(vt=0.9 vh=0.01 ron=100 roff=1e12)
.model loop_filter_beh_low sw(vt=-0.9 vh=0.01 ron=100 roff=1e12)
.ends loop_filter_beh

DAC bench: unit current at the trim code, from the whole pump array sinking and sourcing
* Run from the corner's folder, which holds corner.sp (kit, cells, IP and the logic's library).
.include corner.sp

.param trim = 16
.csparam supply = {vdd}
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

vdda vdda 0 {vdd}
vtrim0 trim0 0 {vdd * bit(trim, 0)}
vtrim1 trim1 0 {vdd * bit(trim, 1)}
vtrim2 trim2 0 {vdd * bit(trim, 2)}
vtrim3 trim3 0 {vdd * bit(trim, 3)}
vtrim4 trim4 0 {vdd * bit(trim, 4)}

* Every unit has up (or dn) on both paths, so the current does not depend on
* the selects or on how a unit takes them. The array works into the filter
* held in reset, which keeps the pump output at Vr.
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 0
vdnb dn_b 0 {vdd}
xbias vdda 0 0 trim0 trim1 trim2 trim3 trim4 vbn vbp ibop ibdump vr vdda 0 bias
xdac up up_b dn dn_b up up_b dn dn_b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pump dump vbn vbp vdda 0 cp_dac
vamm pump icp 0
xflt icp vr vdda 0 0 vctrl dump ibop ibdump vdda 0 loop_filter

.control
op
let vr_start = v(vr)
let sink = -i(vamm) / 16
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let source = i(vamm) / 16
let sink = op1.sink
let vr_start = op1.vr_start
echo "vr_start_v = $&vr_start"
let unit_current = (sink + source) / 2
echo "unit_sink_a = $&sink"
echo "unit_source_a = $&source"
echo "unit_current_a = $&unit_current"
.endc
.end

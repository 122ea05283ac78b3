* switching of the C-elements when the last input arrives
.param tedge=0.1n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* I1 leads, I2 follows and I3 arrives last, in both directions
V1 I1 0 PWL(0 0 5n 0 {5n+tedge} {vdd} 45n {vdd} {45n+tedge} 0)
V2 I2 0 PWL(0 0 15n 0 {15n+tedge} {vdd} 55n {vdd} {55n+tedge} 0)
V3 I3 0 PWL(0 0 25n 0 {25n+tedge} {vdd} 65n {vdd} {65n+tedge} 0)

XC2 I1 I2 Y2 VDD VSS hvst_c2_1
CY2 Y2 0 10f
XC3 I1 I2 I3 Y3 VDD VSS hvst_c3_1
CY3 Y3 0 10f

.tran 10p 100n

.control
run
let half = v(VDD)[0] / 2
meas tran c2_rise TRIG v(I2) VAL=$&half RISE=1 TARG v(Y2) VAL=$&half RISE=1
meas tran c2_fall TRIG v(I2) VAL=$&half FALL=1 TARG v(Y2) VAL=$&half FALL=1
meas tran c3_rise TRIG v(I3) VAL=$&half RISE=1 TARG v(Y3) VAL=$&half RISE=1
meas tran c3_fall TRIG v(I3) VAL=$&half FALL=1 TARG v(Y3) VAL=$&half FALL=1
let c2_rise_ns = 1e9 * c2_rise
let c2_fall_ns = 1e9 * c2_fall
let c3_rise_ns = 1e9 * c3_rise
let c3_fall_ns = 1e9 * c3_fall
echo "c2_switch_ns = $&c2_rise_ns"
echo "c2_switch_ns = $&c2_fall_ns"
echo "c3_switch_ns = $&c3_rise_ns"
echo "c3_switch_ns = $&c3_fall_ns"
.endc
.end

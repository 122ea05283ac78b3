* hold of hvst_gm9_1 with IN (I9) switched and only I1 opposite
.param tedge=0.1n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* every input rises by 10 ns, so Y rises. at 20 ns I2 to I8 and IN fall and
* I1 alone holds Y high for 100 ns. I1 falls at 130 ns, so Y falls. at 140 ns
* I2 to I8 and IN rise and I1 alone holds Y low for 100 ns. a Y that never
* set reads as a deviation near 100 %, so the row fails
V1 I1 0 PWL(0 0 5n 0 {5n+tedge} {vdd} 130n {vdd} {130n+tedge} 0)
VA IA 0 PWL(0 0 5n 0 {5n+tedge} {vdd} 20n {vdd} {20n+tedge} 0 140n 0 {140n+tedge} {vdd})
VN IN 0 PWL(0 0 10n 0 {10n+tedge} {vdd} 20n {vdd} {20n+tedge} 0 140n 0 {140n+tedge} {vdd})
XGM I1 IA IA IA IA IA IA IA IN Y VDD VSS hvst_gm9_1
CY Y 0 10f

.tran 20p 245n

.control
run
let vsupply = v(VDD)[0]
meas tran low_point MIN v(Y) FROM=20n TO=120n
meas tran high_point MAX v(Y) FROM=140n TO=240n
let high_pct = 100 * (vsupply - low_point) / vsupply
let low_pct = 100 * high_point / vsupply
echo "gm9_hold_pct = $&high_pct"
echo "gm9_hold_pct = $&low_pct"
.endc
.end

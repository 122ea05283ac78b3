* hold of hvst_gm9_1 while IN (I9) disagrees with I1 to I8
.param tedge=0.1n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* I1 to I8 rise at 5 ns and IN at 10 ns, so Y rises; IN falls at 20 ns and
* Y must hold high for 100 ns. I1 to I8 fall at 130 ns, so Y falls; IN
* rises at 140 ns and Y must hold low for 100 ns. a Y that never set reads
* as a deviation near 100 %, so the row fails
VA IA 0 PWL(0 0 5n 0 {5n+tedge} {vdd} 130n {vdd} {130n+tedge} 0)
VN IN 0 PWL(0 0 10n 0 {10n+tedge} {vdd} 20n {vdd} {20n+tedge} 0 140n 0 {140n+tedge} {vdd})
XGM IA IA IA IA IA IA IA IA IN Y VDD VSS hvst_gm9_1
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

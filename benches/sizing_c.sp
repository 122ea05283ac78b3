* fight of a C-element's weak inverter against the input stack
* the stored state is set by .ic, the early inputs move at 1 ns and the last
* at 2 ns. hvst.sizing adds the instance XDUT (early inputs on IA, the last on
* IL) and a replica of the output inverter with its gate on its drain, whose
* node vm settles at the inverter's switching threshold
.param tedge=0.1n

Vdd VDD 0 {vdd}
Vss VSS 0 0
VA IA 0 PWL(0 {vstart} 1n {vstart} {1n+tedge} {vfinal})
VL IL 0 PWL(0 {vstart} 2n {vstart} {2n+tedge} {vfinal})
CY Y 0 10f

.ic v(xdut.x)={xinit} v(Y)={yinit}
.tran 10p 22n

.control
run
meas tran x_final FIND v(xdut.x) AT=22n
meas tran vm_final FIND v(vm) AT=22n
echo "x_end = $&x_final"
echo "vm = $&vm_final"
.endc
.end

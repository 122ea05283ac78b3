* operating point of a C-element's weak inverter against the input stack
* Y is held at the stored state by a source, so the loop is open and x settles
* where the weak inverter and the stack balance. hvst.sizing adds the instance
* XDUT and the replica of the output inverter, as in sizing_c.sp

Vdd VDD 0 {vdd}
Vss VSS 0 0
VA IA 0 {vfinal}
VL IL 0 {vfinal}
VY Y 0 {yinit}

.control
op
let x_op = v(xdut.x)
let vm_op = v(vm)
echo "x_op = $&x_op"
echo "vm = $&vm_op"
.endc
.end

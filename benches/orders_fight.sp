* static supply current of a central cell with IN alone switched
* hvst.orders adds the instance XDUT, a DC source for each input and a
* .nodeset of x and Y at the stored state, which IN alone must not move
Vdd VDD 0 {vdd}
Vss VSS 0 0
CY Y 0 10f

.control
op
let supply = -i(Vdd)
let y_op = v(Y)
echo "supply_a = $&supply"
echo "y_op = $&y_op"
.endc
.end

* one timing arc of a cell after extraction
* the other inputs take the arc's side state at 1 ns and the pin ramps at
* 5 ns. hvst.characterise adds the instance XDUT, the input sources and one
* block of control lines for each slew and load of the table
.param ramp=0.1n cl=10f

Vdd VDD 0 {vdd}
Vss VSS 0 0
CL Y 0 {cl}

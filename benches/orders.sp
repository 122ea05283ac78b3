* switching orders of a central cell after extraction
* hvst.orders adds the instance XDUT, one PWL source for each input and the
* .tran line, and reads Y and the supply current from orders.txt
Vdd VDD 0 {vdd}
Vss VSS 0 0
CY Y 0 10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata orders.txt v(Y) i(Vdd)
.endc
.end

* FO4 delay and input capacitance of hvst_inv_1 at 3.3 V and of the kit's sg13g2_inv_1 at 1.2 V
* hvst.fo4 puts the model lines of tt, the temperature and both extracted netlists
* ahead of this body. each cell is driven through two shaping stages, and the cell
* under test drives four copies of itself, as every stage does. Vhsense and Vlsense
* carry the charge into one of the four loads. the ports are those of the extracted
* netlists: hvst_inv_1 A Y VDD VSS, sg13g2_inv_1 Y A VDD VSS
.param edge=50p half=5n

Vddh vddh 0 3.3
Vddl vddl 0 1.2
Vss vss 0 0
Vinh h0 0 PULSE(0 3.3 1n {edge} {edge} {half} {2*half})
Vinl l0 0 PULSE(0 1.2 1n {edge} {edge} {half} {2*half})

* hvst_inv_1
Xha h0 h1 vddh vss hvst_inv_1
Xha_f1 h1 h1_f1 vddh vss hvst_inv_1
Xha_f2 h1 h1_f2 vddh vss hvst_inv_1
Xha_f3 h1 h1_f3 vddh vss hvst_inv_1
Xhb h1 h2 vddh vss hvst_inv_1
Xhb_f1 h2 h2_f1 vddh vss hvst_inv_1
Xhb_f2 h2 h2_f2 vddh vss hvst_inv_1
Xhb_f3 h2 h2_f3 vddh vss hvst_inv_1
Xhdut h2 h3 vddh vss hvst_inv_1
Xhdut_f1 h3 h3_f1 vddh vss hvst_inv_1
Xhdut_f2 h3 h3_f2 vddh vss hvst_inv_1
Xhdut_f3 h3 h3_f3 vddh vss hvst_inv_1
Vhsense h3 h3s 0
Xhload h3s h4 vddh vss hvst_inv_1
Xhload_f1 h4 h4_f1 vddh vss hvst_inv_1
Xhload_f2 h4 h4_f2 vddh vss hvst_inv_1
Xhload_f3 h4 h4_f3 vddh vss hvst_inv_1
Xhend h4 h4_f4 vddh vss hvst_inv_1

* sg13g2_inv_1
Xla l1 l0 vddl vss sg13g2_inv_1
Xla_f1 l1_f1 l1 vddl vss sg13g2_inv_1
Xla_f2 l1_f2 l1 vddl vss sg13g2_inv_1
Xla_f3 l1_f3 l1 vddl vss sg13g2_inv_1
Xlb l2 l1 vddl vss sg13g2_inv_1
Xlb_f1 l2_f1 l2 vddl vss sg13g2_inv_1
Xlb_f2 l2_f2 l2 vddl vss sg13g2_inv_1
Xlb_f3 l2_f3 l2 vddl vss sg13g2_inv_1
Xldut l3 l2 vddl vss sg13g2_inv_1
Xldut_f1 l3_f1 l3 vddl vss sg13g2_inv_1
Xldut_f2 l3_f2 l3 vddl vss sg13g2_inv_1
Xldut_f3 l3_f3 l3 vddl vss sg13g2_inv_1
Vlsense l3 l3s 0
Xlload l4 l3s vddl vss sg13g2_inv_1
Xlload_f1 l4_f1 l4 vddl vss sg13g2_inv_1
Xlload_f2 l4_f2 l4 vddl vss sg13g2_inv_1
Xlload_f3 l4_f3 l4 vddl vss sg13g2_inv_1
Xlend l4_f4 l4 vddl vss sg13g2_inv_1

.control
tran 1p 11n 0 2p
* the cell under test is the third stage: its input h2 (l2) follows the source, its output h3 (l3) inverts
meas tran hv_fall TRIG v(h2) VAL=1.65 RISE=1 TARG v(h3) VAL=1.65 FALL=1
meas tran hv_rise TRIG v(h2) VAL=1.65 FALL=1 TARG v(h3) VAL=1.65 RISE=1
meas tran hv_slew_rise TRIG v(h2) VAL=0.66 RISE=1 TARG v(h2) VAL=2.64 RISE=1
meas tran hv_slew_fall TRIG v(h2) VAL=2.64 FALL=1 TARG v(h2) VAL=0.66 FALL=1
meas tran hv_charge_fall INTEG i(Vhsense) FROM=0.9n TO=5.9n
meas tran hv_charge_rise INTEG i(Vhsense) FROM=5.9n TO=10.9n
meas tran lv_fall TRIG v(l2) VAL=0.6 RISE=1 TARG v(l3) VAL=0.6 FALL=1
meas tran lv_rise TRIG v(l2) VAL=0.6 FALL=1 TARG v(l3) VAL=0.6 RISE=1
meas tran lv_slew_rise TRIG v(l2) VAL=0.24 RISE=1 TARG v(l2) VAL=0.96 RISE=1
meas tran lv_slew_fall TRIG v(l2) VAL=0.96 FALL=1 TARG v(l2) VAL=0.24 FALL=1
meas tran lv_charge_fall INTEG i(Vlsense) FROM=0.9n TO=5.9n
meas tran lv_charge_rise INTEG i(Vlsense) FROM=5.9n TO=10.9n
echo "figure hv_fall $&hv_fall"
echo "figure hv_rise $&hv_rise"
echo "figure hv_slew_rise $&hv_slew_rise"
echo "figure hv_slew_fall $&hv_slew_fall"
echo "figure hv_charge_fall $&hv_charge_fall"
echo "figure hv_charge_rise $&hv_charge_rise"
echo "figure lv_fall $&lv_fall"
echo "figure lv_rise $&lv_rise"
echo "figure lv_slew_rise $&lv_slew_rise"
echo "figure lv_slew_fall $&lv_slew_fall"
echo "figure lv_charge_fall $&lv_charge_fall"
echo "figure lv_charge_rise $&lv_charge_rise"
.endc
.end

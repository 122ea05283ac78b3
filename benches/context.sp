* context row: hvst_nand2_1 at 3.3 V beside the kit's sg13g2_nand2_1 at 1.2 V
* hvst.context puts the model lines of tt, the temperature and both extracted
* netlists ahead of this body. each cell under test is driven through two
* shaping stages of its own kind, and it and every shaping stage drive four
* copies of the cell on A, with B of every copy held at the rail. the cell under
* test alone takes its supply from Vhdut (Vldut), so the charge and peak current
* are its own, and Vhload (Vlload) carries the charge into the four loads. the
* ports are those of the extracted netlists: hvst_nand2_1 A B Y VDD VSS,
* sg13g2_nand2_1 Y A B VDD VSS
.param edge=50p half=5n

Vddh vddh 0 3.3
Vddl vddl 0 1.2
Vhdut vddh_dut 0 3.3
Vldut vddl_dut 0 1.2
Vss vss 0 0
Vinh h0 0 PULSE(0 3.3 1n {edge} {edge} {half} {2*half})
Vinl l0 0 PULSE(0 1.2 1n {edge} {edge} {half} {2*half})

* hvst_nand2_1
Xha h0 vddh h1 vddh vss hvst_nand2_1
Xha_f1 h1 vddh h1_f1 vddh vss hvst_nand2_1
Xha_f2 h1 vddh h1_f2 vddh vss hvst_nand2_1
Xha_f3 h1 vddh h1_f3 vddh vss hvst_nand2_1
Xhb h1 vddh h2 vddh vss hvst_nand2_1
Xhb_f1 h2 vddh h2_f1 vddh vss hvst_nand2_1
Xhb_f2 h2 vddh h2_f2 vddh vss hvst_nand2_1
Xhb_f3 h2 vddh h2_f3 vddh vss hvst_nand2_1
Xhdut h2 vddh h3 vddh_dut vss hvst_nand2_1
Vhload h3 h3s 0
Xhload_1 h3s vddh h4_1 vddh vss hvst_nand2_1
Xhload_2 h3s vddh h4_2 vddh vss hvst_nand2_1
Xhload_3 h3s vddh h4_3 vddh vss hvst_nand2_1
Xhload_4 h3s vddh h4_4 vddh vss hvst_nand2_1

* sg13g2_nand2_1
Xla l1 l0 vddl vddl vss sg13g2_nand2_1
Xla_f1 l1_f1 l1 vddl vddl vss sg13g2_nand2_1
Xla_f2 l1_f2 l1 vddl vddl vss sg13g2_nand2_1
Xla_f3 l1_f3 l1 vddl vddl vss sg13g2_nand2_1
Xlb l2 l1 vddl vddl vss sg13g2_nand2_1
Xlb_f1 l2_f1 l2 vddl vddl vss sg13g2_nand2_1
Xlb_f2 l2_f2 l2 vddl vddl vss sg13g2_nand2_1
Xlb_f3 l2_f3 l2 vddl vddl vss sg13g2_nand2_1
Xldut l3 l2 vddl vddl_dut vss sg13g2_nand2_1
Vlload l3 l3s 0
Xlload_1 l4_1 l3s vddl vddl vss sg13g2_nand2_1
Xlload_2 l4_2 l3s vddl vddl vss sg13g2_nand2_1
Xlload_3 l4_3 l3s vddl vddl vss sg13g2_nand2_1
Xlload_4 l4_4 l3s vddl vddl vss sg13g2_nand2_1

.control
tran 1p 11n 0 2p
* the cell under test is the third stage: its input h2 (l2) follows the source,
* its output h3 (l3) falls in the first window and rises in the second
meas tran hv_fall TRIG v(h2) VAL=1.65 RISE=1 TARG v(h3) VAL=1.65 FALL=1
meas tran hv_rise TRIG v(h2) VAL=1.65 FALL=1 TARG v(h3) VAL=1.65 RISE=1
meas tran hv_slew_rise TRIG v(h2) VAL=0.66 RISE=1 TARG v(h2) VAL=2.64 RISE=1
meas tran hv_slew_fall TRIG v(h2) VAL=2.64 FALL=1 TARG v(h2) VAL=0.66 FALL=1
meas tran hv_charge_fall INTEG i(Vhdut) FROM=0.9n TO=5.9n
meas tran hv_charge_rise INTEG i(Vhdut) FROM=5.9n TO=10.9n
meas tran hv_peak_fall MIN i(Vhdut) FROM=0.9n TO=5.9n
meas tran hv_peak_rise MIN i(Vhdut) FROM=5.9n TO=10.9n
meas tran hv_load_fall INTEG i(Vhload) FROM=0.9n TO=5.9n
meas tran hv_load_rise INTEG i(Vhload) FROM=5.9n TO=10.9n
meas tran lv_fall TRIG v(l2) VAL=0.6 RISE=1 TARG v(l3) VAL=0.6 FALL=1
meas tran lv_rise TRIG v(l2) VAL=0.6 FALL=1 TARG v(l3) VAL=0.6 RISE=1
meas tran lv_slew_rise TRIG v(l2) VAL=0.24 RISE=1 TARG v(l2) VAL=0.96 RISE=1
meas tran lv_slew_fall TRIG v(l2) VAL=0.96 FALL=1 TARG v(l2) VAL=0.24 FALL=1
meas tran lv_charge_fall INTEG i(Vldut) FROM=0.9n TO=5.9n
meas tran lv_charge_rise INTEG i(Vldut) FROM=5.9n TO=10.9n
meas tran lv_peak_fall MIN i(Vldut) FROM=0.9n TO=5.9n
meas tran lv_peak_rise MIN i(Vldut) FROM=5.9n TO=10.9n
meas tran lv_load_fall INTEG i(Vlload) FROM=0.9n TO=5.9n
meas tran lv_load_rise INTEG i(Vlload) FROM=5.9n TO=10.9n
echo "figure hv_fall $&hv_fall"
echo "figure hv_rise $&hv_rise"
echo "figure hv_slew_rise $&hv_slew_rise"
echo "figure hv_slew_fall $&hv_slew_fall"
echo "figure hv_charge_fall $&hv_charge_fall"
echo "figure hv_charge_rise $&hv_charge_rise"
echo "figure hv_peak_fall $&hv_peak_fall"
echo "figure hv_peak_rise $&hv_peak_rise"
echo "figure hv_load_fall $&hv_load_fall"
echo "figure hv_load_rise $&hv_load_rise"
echo "figure lv_fall $&lv_fall"
echo "figure lv_rise $&lv_rise"
echo "figure lv_slew_rise $&lv_slew_rise"
echo "figure lv_slew_fall $&lv_slew_fall"
echo "figure lv_charge_fall $&lv_charge_fall"
echo "figure lv_charge_rise $&lv_charge_rise"
echo "figure lv_peak_fall $&lv_peak_fall"
echo "figure lv_peak_rise $&lv_peak_rise"
echo "figure lv_load_fall $&lv_load_fall"
echo "figure lv_load_rise $&lv_load_rise"
.endc
.end

dolquietref operating point, filter active
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
op
echo "vout_v = $&v(vout)"
echo "vbg_v = $&v(xdut.xref.vbg)"
echo "byp_v = $&v(byp)"
let pgood_frac = v(pgood)/v(vdd)
echo "pgood_frac = $&pgood_frac"
let idd_op_ua = -i(vdd)*1e6
echo "idd_op_ua = $&idd_op_ua"
.endc
.end

dolquietref output shift between bypass closed and filter active
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 {vdd}
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
op
echo "byp_closed_v = $&v(byp)"
echo "vout_closed_v = $&v(vout)"
alter vbyp dc = 0
op
echo "byp_active_v = $&v(byp)"
echo "vout_active_v = $&v(vout)"
let active = v(vout)
let closed = op1.v(vout)
let shift_mv = abs(active - closed)*1e3
echo "shift_mv = $&shift_mv"
.endc
.end

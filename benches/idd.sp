dolquietref supply current, filter active, settled
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

.control
save i(vdd) v(vout) v(byp)
tran 1u 8m 0 5u uic
meas tran idd_avg avg i(vdd) from=7.8m to=8m
meas tran vout_end find v(vout) at=8m
meas tran byp_v find v(byp) at=8m
echo "vout_end_v = $&vout_end"
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

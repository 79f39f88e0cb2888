dolquietref output over temperature
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout dolquietref
xload vout 0 gate_load

.control
op
echo "byp_v = $&v(byp)"
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata tc.txt v(vout)
.endc
.end

dolquietref core loop gain, filter active and bypass closed
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
vhigh high 0 {vdd}
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout amp top vout vout x x vout pgood dolquietref_split
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.vbg)=1.2 v(vout)=1.2 v(top)=1.236 v(xdut.vref_y)=0.65

* tian probe, op-amp output to core and filter
vprobe top amp dc 0 ac 0
iprobe 0 top dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
echo "byp_filter_v = $&v(byp)"
alter @vprobe[acmag] = 1
ac dec 20 1 100meg
let v_forward = v(top)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
let i_return = -i(vprobe)
let v_forward = ac1.v_forward
wrdata loop_filter.txt v_forward i_return

let level = op1.v(high)
alter vbyp dc = $&level
alter @iprobe[acmag] = 0
op
echo "byp_bypass_v = $&v(byp)"
alter @vprobe[acmag] = 1
ac dec 20 1 100meg
let v_forward = v(top)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
let i_return = -i(vprobe)
let v_forward = ac3.v_forward
wrdata loop_bypass.txt v_forward i_return
.endc
.end

dolquietref filter response from core output to output
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout amp top vout iout x x base pgood dolquietref_split
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.vbg)=1.2 v(vout)=1.2 v(top)=1.236 v(xdut.vref_y)=0.65

* signal into the core loop
vinj top amp dc 0 ac 1

* ammeters into the multiplier's own terminals at vout, c_hf and the load left out
vbase vout base dc 0
viout vout iout dc 0

.control
set wr_singlescale
set wr_vecnames
op
echo "byp_v = $&v(byp)"
ac dec 20 10 1meg
let i_base = i(vbase)
let i_iout = i(viout)
let vbg = v(xdut.vbg)
wrdata filter.txt vbg v(vout) i_base i_iout
.endc
.end

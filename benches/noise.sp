dolquietref output noise, filter active
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout top top rout vout x x dolquietref_split
xload vout 0 gate_load

* series source in the filter resistor's branch
* ngspice gives the body of res_xhigh_po no thermal noise, so its share is added
* from this transfer by the post script
vsense rout vout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
echo "byp_v = $&v(byp)"
noise v(vout) vdd dec 50 10 100k
setplot previous
wrdata noise.txt onoise_spectrum
alter @vsense[acmag] = 1
ac dec 50 10 100k
let h_resistor = v(vout)
let r_drop = v(xdut.vbg) - v(rout)
let r_current = i(vsense)
wrdata rfilter.txt h_resistor r_drop r_current
.endc
.end

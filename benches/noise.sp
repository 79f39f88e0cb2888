dolquietref output noise, filter active
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
set wr_singlescale
set wr_vecnames
op
echo "byp_v = $&v(byp)"
noise v(vout) vdd dec 50 10 100k
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end

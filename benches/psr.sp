dolquietref supply rejection, filter active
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
op
echo "byp_v = $&v(byp)"
ac dec 20 10 1meg
meas ac vout_10k_db find vdb(vout) at=10k
meas ac vbg_10k_db find vdb(xdut.xref.vbg) at=10k
let psr_10k_db = -vout_10k_db
echo "psr_10k_db = $&psr_10k_db"
let psr_vbg_10k_db = -vbg_10k_db
echo "psr_vbg_10k_db = $&psr_vbg_10k_db"
set wr_singlescale
set wr_vecnames
let rejection_db = -vdb(vout)
wrdata psr.txt rejection_db
.endc
.end

dolquietref output noise of every device, 0.1 Hz to 100 kHz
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

* the expanded netlist names every device, so that the script can tell which make no noise
listing expand > noise_devices_listing.txt

* a summary at every point gives each device's density in the spectrum plot
noise v(vout) vdd dec 50 0.1 100k 1
setplot previous
wrdata noise_devices.txt all
.endc
.end

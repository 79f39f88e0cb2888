dolquietref model, the whole reference that the model is compared with
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout amp top vout vout x x vout pgood dolquietref_split
xload vout 0 gate_load

* noise input, in the core loop
vinj top amp dc 0 ac 1

.nodeset v(xdut.vbg)=1.2 v(vout)=1.2 v(top)=1.236 v(xdut.vref_y)=0.65

.control
set wr_singlescale
set wr_vecnames
op
echo "byp_v = $&v(byp)"
echo "vout_v = $&v(vout)"

* transistors, output noise
noise v(vout) vinj dec 20 0.1 100k
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
.end

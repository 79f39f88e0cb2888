capmult equivalent capacitance at vout, 1 khz
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/biasgen.spice
.include $ROOT/circuits/rfilter.spice
.include $ROOT/circuits/capmult.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* bias as in the reference, enabled, start-up kick and bypass released
xen vdd en 0 pin_drive
xkick 0 kick 0 pin_drive
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xbias vdd 0 en ib_mult vref_y bias kick byp biasgen

* 1.2 v level through the 80 kohm filter resistor, bypass open, 2 pf buffer gate
vlevel vbg 0 dc 1.2 ac 1
xfilt vdd 0 vbg vout byp iout_mult iout x vref_y rfilter
xload vout 0 gate_load

* ammeters into the base capacitor and into ota4 out+, both on vout as in the reference, so
* that c_hf and the load are left out of the multiplier's own c_eq
vbase vout base dc 0
viout vout iout dc 0
xdut vdd 0 vout iout_mult vref_y ib_mult x x base capmult

.nodeset v(vout)=1.2

.control
op
echo "vout_v = $&v(vout)"
echo "vref_y_v = $&v(vref_y)"
ac lin 1 1k 1k
let ceq_nf = imag((i(vbase) + i(viout)) / v(vout)) / (2 * pi * 1e3) * 1e9
echo "ceq_nf = $&ceq_nf"
.endc
.end

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* bias as in the reference, enabled, start-up kick and bypass released
xen vdd en 0 pin_drive
xkick 0 kick 0 pin_drive
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xbias vdd 0 en ib_mult vref_bias bias kick byp biasgen

* output held at the reference level through an ammeter and a 1 ohm sense resistor
* the filter resistor and bypass sit between vout and vout, so they carry no current
vlevel level 0 dc {vout_level} ac 0
vsense level sense dc 0
rsense sense vout 1 noisy=0
xfilt vdd 0 vout vout byp iout_mult vout x vref_y rfilter
xload vout 0 gate_load
xdut vdd 0 vout iout_mult vref_y ib_mult x xf vout capmult

* probes, a voltage in the vref_y line and at the x terminal, a current into vref_y
vy vref_bias vref_y dc 0 ac 0
vx x xf dc 0 ac 0
iy 0 vref_y dc 0 ac 0

.nodeset v(vout)=1.2 v(vref_y)=0.65

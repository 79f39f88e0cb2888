* the reference without its multiplier, loaded by the filter resistor and the buffer gate
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xbias vdd 0 en ib_mult vref_y bias kick byp biasgen
xstart vdd 0 en top bias drive kick pgood bgr_startup
xamp vdd 0 bias inp_amp inn top drive bgr_opamp
xcore vbg 0 trim0 trim1 trim2 top inp inn bgr_core
xfilt vdd 0 vbg vout byp vout vout vout vout rfilter
xload vout 0 gate_load

* probes, offset in series with the op-amp's positive input, a current into vbg
vos inp_amp inp dc 0 ac 0
ivbg 0 vbg dc 0 ac 0

.nodeset v(vbg)=1.2 v(vout)=1.2 v(top)=1.236 v(vref_y)=0.65

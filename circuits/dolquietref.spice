.subckt dolquietref vdd vss en byp trim0 trim1 trim2 vout pgood
xref vdd vss en byp trim0 trim1 trim2 vout top top vout vout x x vout pgood dolquietref_split
.ends dolquietref

* loop and filter nets brought out in pairs, so that benches can break the core loop
* (amp, top), the filter branch (rout, vout), the multiplier loop (iout, vout) and the
* conveyor loop (x, xf), or sense the base capacitor current (base, vout), without
* touching the operating point
.subckt dolquietref_split vdd vss en byp trim0 trim1 trim2 vout amp top rout iout x xf base pgood

* bias and start-up
xbias vdd vss en ib_mult vref_y bias kick byp biasgen
xstart vdd vss en top bias drive kick pgood bgr_startup

* bandgap core
xamp vdd vss bias inp inn amp drive bgr_opamp
xcore vbg vss trim0 trim1 trim2 top inp inn bgr_core

* filter
xfilt vdd vss vbg rout byp iout_mult iout x vref_y rfilter
xmult vdd vss vout iout_mult vref_y ib_mult x xf base capmult

* wire estimates
cw_vbg vbg vss 30f
cw_amp amp vss 10f
cw_top top vss 20f
cw_vout vout vss 50f
cw_rout rout vss 10f
cw_iout iout vss 20f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_ib ib_mult vss 30f
cw_vref vref_y vss 40f
cw_bias bias vss 20f
cw_byp byp vss 10f
cw_pgood pgood vss 10f
.ends dolquietref_split

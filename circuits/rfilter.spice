.subckt rfilter vdd vss vbg vout byp iout_mult iout x vref_y

* filter resistor, 80 kohm
* res_high_po in place of res_xhigh_po, whose behavioural body in ngspice makes no thermal
* noise and leads the solver to false operating points (doc/failures)
xrfilt vbg vout vss sky130_fd_pr__res_high_po_0p35 l=79.4

* bypass, closed while byp is high
* source and drain sit near 1.2 V, so a PMOS with its gate at vss keeps 1.2 V of drive
* at slow_cold where an NMOS would not turn on
xrbyp vbg nbyp vss sky130_fd_pr__res_high_po_0p35 l=9.2
* 1.2 kohm on at tt, 2.1 kohm at slow_cold, 64 pA drain leakage at 125 C
xmbyp vout gate nbyp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate driver
* long devices and a gate capacitor slow the switch edge, so that its gate charge reaches
* vbg as a small current instead of a 30 mV spike
xmdrvn gate byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvp gate byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgate vss gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* multiplier output parted from vout while the bypass is closed. during start-up the vout edge
* drives x out of the conveyor range, the chain rails, and ota4 would otherwise load vbg
* through the bypass until x recovers. it is on with its gate at vss and vout at 1.2 v
xmpart iout byp iout_mult vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conveyor x held near vref_y while the bypass is closed
* a bare switch would leave the x loop holding x - vref_y at its own offset across a few
* kohm, and the class a x stage sources only about 130 na at slow_cold. the conveyor's
* offset is 7 to 10 mv without mismatch, so 0.66 mohm draws about 15 na, and even 40 mv
* would stay under half of what the stage sources. the current that the hold draws
* unbalances z while byp is high, and at 0.22 mohm the chain's recovery moved vout by 1.6 mv
* when byp fell. x returns from the start-up edge with about 70 us.
xrhold x hold vss sky130_fd_pr__res_high_po_0p35 l=600
* lvt, for gate drive with x near 0.7 v on a slow ramp. off, about 8 pa at x at
* 125 c with 10 mv across, or 12 uv at vout after the chain's 20 and 80 kohm. when byp
* falls it puts under 4 fc into x, about 40 uv across the base capacitor.
xmhold hold byp vref_y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rfilter

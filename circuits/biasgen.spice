.subckt biasgen vdd vss en ib_mult vref_y bias kick byp

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 0.25 ua a branch
* pmos gm/id 13, nmos gm/id 23 to 25 with eight repeated units for a ratio of 8
xmp1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 gate bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 gate gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2a bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2e bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2f bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2g bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2h bias gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb1 degen rb1 vss sky130_fd_pr__res_high_po_0p69 l=155
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=155
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=155
xrb4 rb3 vss vss sky130_fd_pr__res_high_po_0p69 l=155

* power down
xoffp bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* multiplier bias, 1 ua, four copies so that their mismatch averages
xmult1 ib_mult bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmult2 ib_mult bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmult3 ib_mult bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmult4 ib_mult bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quiet level, diode at 0.5 ua and gm/id 18
* The filter pole is near 150 Hz with 16 Mohm and 64 pF of gate capacitance.
xyp ydiode bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xyn ydiode ydiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xry1 ydiode ry1 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry2 ry1 ry2 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry3 ry2 ry3 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry4 ry3 ry4 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry5 ry4 ry5 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry6 ry5 ry6 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry7 ry6 ry7 vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xry8 ry7 vref_y vss sky130_fd_pr__res_xhigh_po_0p35 l=270
xcy vss vref_y vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=24
* The filter is shorted while the start-up circuit is active, so vref_y settles in microseconds.
xys ydiode kick vref_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The filter stays shorted while the bypass is closed too, because its 1 ms time constant
* would otherwise still move X after the bypass opens, and C.dvx/dt shifts vout by
* R.C_eq.dvx/dt.
xysb ydiode byp vref_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt bgr_startup vdd vss en top bias drive kick pgood

* detector, armed while en is low, 0.15 ua hold current
xarm kick en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold kick bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp vdd kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsense kick top vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick, long channels to bound the pull on bias
xkbias bias kick release vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkdrive drive kick release vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate release en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core stopped while en is low, second stage held on so that top sits at 0 V
xoff drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-good
* kick alone falls once top passes about 0.6 v, while the op-amp is still railed charging vout,
* and stays low through a supply dip. drive sits at the second stage's working level only while
* the loop regulates and near vss while the op-amp rails, so pgood needs both.
xrelp released kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreln released kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slack, pulled low once released with drive at its working level
* 10 to 28 na, about a fifteenth of the bias branch
xslack slack bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshold slack released vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgate slack released sensed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* at the working level of drive the sense device sinks 22 to 24 times the pull-up at every
* corner, so it trips 100 mv (-40 c) to 165 mv (125 c) below that level and about 0.2 v above
* the railed one. its 85 ff of gate is under 3% of the second stage's.
xdrivesense sensed drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dwell, rising in 7 to 30 us once slack is low and falling at once
* right after en the loop regulates for 1 to 2 us before vout loads it, and it can again while
* the supply returns from a dip, so pgood waits for drive to hold its level.
xdwsrc dwsrc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdwp dwell slack dwsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdwn dwell slack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdwcap dwell vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* schmitt inverter on dwell
* minimum devices, because dwell charges from 10 to 28 na. thresholds near 0.6 and 0.3 of vdd.
xsp1 sp dwell vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 waiting dwell sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 waiting dwell sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn dwell vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfp vss waiting sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfn vdd waiting sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply condition, a tap of vdd against top
* the tap reaches top at 1.43 v of supply rising and, with xdivs shorted, leaves it at
* 1.37 v falling. the core can lose regulation near 1.26 v on a slow ramp at slow_cold
* after the detector has first released, so pgood waits for this condition too.
xdivs vdd divs vss sky130_fd_pr__res_high_po_0p35 l=57
xdivt divs tap vss sky130_fd_pr__res_high_po_0p35 l=128
xdivb tap divb vss sky130_fd_pr__res_high_po_0p35 l=1176
xdiven divb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys divs low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, 10 to 28 na units from bias
xcsrc nbias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcin1 cmirror tap ctail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin2 cmp top ctail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt load, because with the pair's sources near 0.5 v a standard pfet diode left the pair no
* drain room below 1.55 v of supply at slow_cold
xcload1 cmirror cmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload2 cmp cmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low, high while the supply is below the threshold or en is low
* xlowp is lvt, because a standard pfet lost to xlown on a slow ramp at slow_cold and gave a
* false supply good. with cmp at vdd it still leaks 17 to 34 na at 125 c under mismatch, so
* xlown sinks six comparator units, 150 to 190 na there. a longer xlowp leaks less but lifts
* low too late when the supply falls in 1 us, and pgood then stays up through the dip.
xlowp low cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlown low nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xlowoff low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply good, rising in tens of microseconds and falling at once
* the node keeps its charge through a dip. after a fall faster than the comparator it sits
* only about 0.2 v above the dipped supply, and on a fast return it charges slowly enough
* for the detector to act first.
xoksrc oksrc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp ok low oksrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokn ok low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokcap ok vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* threshold near vdd - |vtp|, so a partly charged ok still reads low
* ok is left above the supply after a fast fall and turns the pull-down on. the capacitor to
* vdd then lifts supply_low with the return of the supply, 0.5 ua on a 1 us edge against a
* few na in xsun, until xsup takes over.
xsup supply_low ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsun supply_low ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupboot vdd supply_low sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output nor, drives the wire to the sequencer
* xop2 is weak and xon2 strong, so pgood stays low while supply_low is only partly lifted
xop pgood_up waiting vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop2 pgood supply_low pgood_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon pgood waiting vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 pgood supply_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 mohm keeper, 0.9 ua while pgood is high. when the supply falls in about 1 us to near
* 0.5 v, no gate here has the drive to discharge pgood, which otherwise stays near 0.6 v
* through the dip at slow_cold.
xpgoodkeep pgood vss vss sky130_fd_pr__res_high_po_0p35 l=1800
.ends

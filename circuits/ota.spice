.subckt ota vdd vss inp inn out nbias

* tail, two units, gm/id 19
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, gm/id 24 at 157 na
xina drain_a inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinb drain_b inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads and copies, gm/id 8, long for noise
xloada drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadb drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopya out drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopyb mirror drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink mirror, gm/id 15, long for noise
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt ota_degenerated vdd vss inp inn out nbias

* tail, two units, gm/id 19
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, gm/id 24 at 157 na, 700 kohm degeneration (gm rs 2.7) for noise
xina drain_a inp source_a vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdega source_a tail vss sky130_fd_pr__res_high_po_0p35 l=766
xinb out inn source_b vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegb source_b tail vss sky130_fd_pr__res_high_po_0p35 l=766

* load mirror, gm/id 8, long for noise
xload drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy out drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

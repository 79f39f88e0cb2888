.subckt ota vdd vss inp inn out nbias

* tail, two units, gm/id 19
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/id 25 at 200 na, 40 wide against the offset of v4
xina drain_a inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinb drain_b inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads and copies, two 8x6 in series at 200 na, wide against the mirror mismatch at v4. longer
* loads take the drain room of the pair, which goes into triode at 1.62 v and 125 c when vcm rises
xloada1 drain_a drain_a loada_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada2 loada_mid drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb1 drain_b drain_b loadb_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb2 loadb_mid drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopya1 out drain_a copya_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopya2 copya_mid drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopyb1 mirror drain_b copyb_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopyb2 copyb_mid drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink mirror, two 2x5 in series at 200 na, gm/id 20, short so that its pole stays well above
* the chain and the diode at v4 does not ring
xmirror1 mirror mirror mirror_mid vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror2 mirror_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 out mirror sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt ota_degenerated vdd vss inp inn out nbias

* tail, two units, gm/id 19
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/id 24 at 200 na, 700 kohm in each source (gm rs 3.4) for noise
xina drain_a inp source_a vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdega source_a tail vss sky130_fd_pr__res_high_po_0p35 l=766
xinb out inn source_b vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegb source_b tail vss sky130_fd_pr__res_high_po_0p35 l=766

* load mirror, two 16x5 in series at 200 na with 400 kohm in each source (gm r 1.4 at tt),
* against the mirror mismatch that z carries to vout. the wider stack gives back the drop of the
* resistor to the drain room of the pair
xrload vdd load_src vss sky130_fd_pr__res_high_po_0p35 l=438
xload1 drain_a drain_a load_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 load_mid drain_a load_src vdd sky130_fd_pr__pfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcopy vdd copy_src vss sky130_fd_pr__res_high_po_0p35 l=438
xcopy1 out drain_a copy_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy2 copy_mid drain_a copy_src vdd sky130_fd_pr__pfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

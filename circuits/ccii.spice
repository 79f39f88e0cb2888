.subckt ccii vdd vss y x xf z nbias pbias pcas ncas

* tail, ten units, gm/id 19 at 200 na each
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/id 24 at 1 ua
xin1 mirror_low xf tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xin2 stage y tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* mirror side cascode, gm/id 25
* the diode follows vdd, and the drain conductance of xin1 would copy that into the stage
* output and move x with vdd. xin2 stays bare, so the x loop keeps its gain and margin
xcasin1 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load, gm/id 17, l=2 for a low drain conductance in xload2, which sets the supply rejection
xload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* the follower keeps the large x and z gates off the first stage output, so the x
* terminal stays damped with a few kilohm in series with the base capacitor
* follower gm/id 26 at 0.8 ua, sink four units
xfollow vdd stage gate vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xfsink1 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsink2 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsink3 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsink4 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x and z sinks share one gate, gm/id 24 at 200 na with 1 meg of degeneration for noise.
* z sits at vcm, about 0.27 v above x, so both sinks are cascoded (gm/id 25) to keep
* the copy exact
xcasnx x ncas sinkx_drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkx sinkx_drain gate sinkx_low vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegx sinkx_low vss vss sky130_fd_pr__res_high_po_0p35 l=1094
xcasnz z ncas sinkz_drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkz sinkz_drain gate sinkz_low vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegz sinkz_low vss vss sky130_fd_pr__res_high_po_0p35 l=1094

* degeneration bypass, so the x stage keeps its speed near the loop crossovers. the gates
* sit at 0.16 v in depletion, so they give well below the oxide capacitance
xbypx1 vss sinkx_low vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbypz1 vss sinkz_low vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mim bypass, 1.2 pf a sink, which completes the bypass above the chain pole so that
* vout/vbg does not rise at slow_cold. a 36x36 leaves the x loop under 45 degrees at
* fast_hot with 200 na a bias unit
xbypx2 sinkx_low vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xbypz2 sinkz_low vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* sources four 8.7x20 in series at 200 na, against flicker noise and against the mismatch of x
* and z, whose difference z carries to vout. four 8x20 carry 15% less than the pbias diode and
* 9.5 carries more at fast_hot, which takes pm_ccii to 45 degrees. cascodes gm/id 18
xsrcx1 sx pbias srcx_mid1 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcx2 srcx_mid1 pbias srcx_mid2 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcx3 srcx_mid2 pbias srcx_mid3 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcx4 srcx_mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xcasx x pcas sx vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcz1 sz pbias srcz_mid1 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcz2 srcz_mid1 pbias srcz_mid2 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcz3 srcz_mid2 pbias srcz_mid3 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xsrcz4 srcz_mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.7 l=20 ad=2.523 as=2.523 pd=17.98 ps=17.98
xcasz z pcas sz vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

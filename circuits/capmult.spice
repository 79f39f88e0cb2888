.include ccii.spice
.include ota.spice
.include ota_do.spice

.subckt capmult_bias vdd vss nbias pbias pcas pcas_out ncas vcm
* ib diode, five units of 200 na, gm/id 19, so that the smallest branch holds 100 na at
* slow_cold under mismatch
xdiode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos source gate, two 4x20 in series like every pbias device
xpsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode1 pbias pbias pdiode_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode2 pdiode_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates, gm/id 4, and ncas from three 1x20 in series, high enough for the
* ccii sink cascodes
xcsink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsource1 ncas pbias nsource_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsource2 nsource_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndiode1 ncas ncas ndiode_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode2 ndiode_mid1 ncas ndiode_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode3 ndiode_mid2 ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota4 output cascode gate, one unit. xoutbot copies the density of the ota4 cascode and
* xouttop (gm/id 7) sits at its saturation edge, so the source under the cascode gets the
* vdsat of xouttop and tracks the pmos threshold. pcas leaves it in triode at 1.62 v and 125 c
xoutsink pcas_out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xouttop outcas_mid pcas_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbot pcas_out pcas_out outcas_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input level vcm of every ota, a replica of one degenerated half on 140 mv of tail room.
* the tail room grows as t, so it is kept short for the drain room of the ota pairs at 125 c
xcmsource1 vcm pbias cmsource_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmsource2 cmsource_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpair vcm vcm cm_source vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmdeg cm_source cm_tail vss sky130_fd_pr__res_high_po_0p35 l=766
xcmtail cm_tail vss vss sky130_fd_pr__res_high_po_0p35 l=750
.ends

* 100 pf in twenty units
.subckt capmult_base top bottom
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit11 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit12 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit13 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit14 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit15 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit16 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit17 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit18 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit19 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit20 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

* about 0.95 nf of gate under and beside the mim array, in units of 50x20 (7.9 pf), so the
* multiplier loop gain above the chain pole is about 2
.subckt capmult_hf top vss
xgate1 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate2 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate3 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate4 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate5 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate6 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate7 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate8 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate9 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate10 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate11 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate12 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate13 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate14 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate15 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate16 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate17 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate18 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate19 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate20 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate21 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate22 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate23 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate24 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate25 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate26 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate27 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate28 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate29 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate30 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate31 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate32 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate33 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate34 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate35 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate36 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate37 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate38 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate39 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate40 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate41 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate42 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate43 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate44 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate45 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate46 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate47 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate48 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate49 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate50 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate51 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate52 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate53 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate54 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate55 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate56 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate57 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate58 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate59 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate60 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate61 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate62 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate63 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate64 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate65 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate66 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate67 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate68 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate69 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate70 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate71 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate72 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate73 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate74 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate75 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate76 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate77 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate78 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate79 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate80 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate81 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate82 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate83 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate84 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate85 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate86 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate87 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate88 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate89 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate90 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate91 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate92 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate93 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate94 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate95 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate96 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate97 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate98 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate99 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate100 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate101 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate102 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate103 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate104 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate105 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate106 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate107 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate108 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate109 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate110 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate111 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate112 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate113 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate114 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate115 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate116 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate117 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate118 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate119 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xgate120 vss top vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
.ends

.subckt capmult vdd vss vout iout vref_y ib x xf base
xbias vdd vss ib pbias pcas pcas_out ncas vcm capmult_bias

* conveyor with 3 kohm of damping in series with the base capacitor
xccii vdd vss vref_y x xf z ib pbias pcas ncas ccii
xdamp x bottom vss sky130_fd_pr__res_high_po_0p35 l=3.3
xbase base bottom capmult_base
xhf vout vss capmult_hf

* k stage, five units against one
xota1 vdd vss vcm z z ib ota_degenerated
xota2a vdd vss vcm z v4 ib ota_degenerated
xota2b vdd vss vcm z v4 ib ota_degenerated
xota2c vdd vss vcm z v4 ib ota_degenerated
xota2d vdd vss vcm z v4 ib ota_degenerated
xota2e vdd vss vcm z v4 ib ota_degenerated

* m stage
xota3 vdd vss vcm v4 v4 ib ota
xota4 vdd vss vcm v4 iout ib pcas_out ncas ota_do

* dominant pole of the chain at z, near 45 khz with the ota gates. it is taken to vcm, because
* a capacitor to vss turns the noise of vcm into a current at z
xzpole1 z vcm sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* vcm decoupling, which carries the current of the z pole
xhold1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xhold2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xhold3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
.ends

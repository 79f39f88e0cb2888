dolquietref branch currents and saturation margins, filter active
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
op
echo "byp_v = $&v(byp)"
* smallest branch of the multiplier
compose branches values @m.xdut.xref.xmult.xccii.xsrcx2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmult.xccii.xsrcz2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmult.xccii.xin1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota1.xina.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota1.xinb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota2a.xina.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota3.xina.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota3.xinb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota3.xsink2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xota4.xcasa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmult.xota4.xcasb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmult.xbias.xpsink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xbias.xcsink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmult.xbias.xnsource2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmult.xbias.xcmsource2.msky130_fd_pr__pfet_01v8[id]
let branch_min_na = vecmin(abs(branches))*1e9
echo "branch_min_na = $&branch_min_na"

* saturation margin of the pmos above vout
let margin_ota4_source_mv = (abs(@m.xdut.xref.xmult.xota4.xcopya.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota4.xcopya.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_ota4_cascode_mv = (abs(@m.xdut.xref.xmult.xota4.xcasa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota4.xcasa.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_amp_load_mv = (abs(@m.xdut.xref.xamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "margin_ota4_source_mv = $&margin_ota4_source_mv"
echo "margin_ota4_cascode_mv = $&margin_ota4_cascode_mv"
echo "margin_amp_load_mv = $&margin_amp_load_mv"

* saturation margin of the conveyor cascodes and sources, and of the ota pairs and tails
let margin_ccii_src_x_mv = (abs(@m.xdut.xref.xmult.xccii.xsrcx1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xsrcx1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_ccii_src_x_mv = $&margin_ccii_src_x_mv"
let margin_ccii_cas_x_mv = (abs(@m.xdut.xref.xmult.xccii.xcasx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xcasx.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_ccii_cas_x_mv = $&margin_ccii_cas_x_mv"
let margin_ccii_src_z_mv = (abs(@m.xdut.xref.xmult.xccii.xsrcz1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xsrcz1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_ccii_src_z_mv = $&margin_ccii_src_z_mv"
let margin_ccii_cas_z_mv = (abs(@m.xdut.xref.xmult.xccii.xcasz.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xcasz.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_ccii_cas_z_mv = $&margin_ccii_cas_z_mv"
let margin_ccii_sink_x_mv = (abs(@m.xdut.xref.xmult.xccii.xsinkx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xsinkx.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ccii_sink_x_mv = $&margin_ccii_sink_x_mv"
let margin_ccii_ncas_x_mv = (abs(@m.xdut.xref.xmult.xccii.xcasnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xcasnx.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ccii_ncas_x_mv = $&margin_ccii_ncas_x_mv"
let margin_ccii_sink_z_mv = (abs(@m.xdut.xref.xmult.xccii.xsinkz.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xsinkz.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ccii_sink_z_mv = $&margin_ccii_sink_z_mv"
let margin_ccii_ncas_z_mv = (abs(@m.xdut.xref.xmult.xccii.xcasnz.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xccii.xcasnz.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ccii_ncas_z_mv = $&margin_ccii_ncas_z_mv"
let margin_ota1_pair_mv = (abs(@m.xdut.xref.xmult.xota1.xina.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota1.xina.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota1_pair_mv = $&margin_ota1_pair_mv"
let margin_ota1_tail_mv = (abs(@m.xdut.xref.xmult.xota1.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota1.xtail1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota1_tail_mv = $&margin_ota1_tail_mv"
let margin_ota2_pair_mv = (abs(@m.xdut.xref.xmult.xota2a.xina.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota2a.xina.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota2_pair_mv = $&margin_ota2_pair_mv"
let margin_ota3_pair_mv = (abs(@m.xdut.xref.xmult.xota3.xina.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota3.xina.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota3_pair_mv = $&margin_ota3_pair_mv"
let margin_ota4_pair_mv = (abs(@m.xdut.xref.xmult.xota4.xina1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota4.xina1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota4_pair_mv = $&margin_ota4_pair_mv"
let margin_ota4_tail_mv = (abs(@m.xdut.xref.xmult.xota4.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xmult.xota4.xtail1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_ota4_tail_mv = $&margin_ota4_tail_mv"
.endc
.end

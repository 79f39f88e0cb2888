dolquietref supply to branch currents into z, x and v4 at 10 khz
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

* ngspice gives no device current in ac, so each drain current is rebuilt from the
* operating point conductances, gm vgs + gds vds + gmbs vbs, in na per volt of supply

.control
op
let gm_z_source = @m.xdut.xref.xmult.xccii.xcasz.msky130_fd_pr__pfet_01v8[gm]
let gds_z_source = @m.xdut.xref.xmult.xccii.xcasz.msky130_fd_pr__pfet_01v8[gds]
let gmbs_z_source = @m.xdut.xref.xmult.xccii.xcasz.msky130_fd_pr__pfet_01v8[gmbs]
let gm_z_sink = @m.xdut.xref.xmult.xccii.xcasnz.msky130_fd_pr__nfet_01v8[gm]
let gds_z_sink = @m.xdut.xref.xmult.xccii.xcasnz.msky130_fd_pr__nfet_01v8[gds]
let gmbs_z_sink = @m.xdut.xref.xmult.xccii.xcasnz.msky130_fd_pr__nfet_01v8[gmbs]
let gm_z_ota1_pair = @m.xdut.xref.xmult.xota1.xinb.msky130_fd_pr__nfet_01v8[gm]
let gds_z_ota1_pair = @m.xdut.xref.xmult.xota1.xinb.msky130_fd_pr__nfet_01v8[gds]
let gmbs_z_ota1_pair = @m.xdut.xref.xmult.xota1.xinb.msky130_fd_pr__nfet_01v8[gmbs]
let gm_z_ota1_load = @m.xdut.xref.xmult.xota1.xcopy1.msky130_fd_pr__pfet_01v8[gm]
let gds_z_ota1_load = @m.xdut.xref.xmult.xota1.xcopy1.msky130_fd_pr__pfet_01v8[gds]
let gmbs_z_ota1_load = @m.xdut.xref.xmult.xota1.xcopy1.msky130_fd_pr__pfet_01v8[gmbs]
let gm_x_source = @m.xdut.xref.xmult.xccii.xcasx.msky130_fd_pr__pfet_01v8[gm]
let gds_x_source = @m.xdut.xref.xmult.xccii.xcasx.msky130_fd_pr__pfet_01v8[gds]
let gmbs_x_source = @m.xdut.xref.xmult.xccii.xcasx.msky130_fd_pr__pfet_01v8[gmbs]
let gm_x_sink = @m.xdut.xref.xmult.xccii.xcasnx.msky130_fd_pr__nfet_01v8[gm]
let gds_x_sink = @m.xdut.xref.xmult.xccii.xcasnx.msky130_fd_pr__nfet_01v8[gds]
let gmbs_x_sink = @m.xdut.xref.xmult.xccii.xcasnx.msky130_fd_pr__nfet_01v8[gmbs]
let gm_v4_ota2_pair = @m.xdut.xref.xmult.xota2a.xinb.msky130_fd_pr__nfet_01v8[gm]
let gds_v4_ota2_pair = @m.xdut.xref.xmult.xota2a.xinb.msky130_fd_pr__nfet_01v8[gds]
let gmbs_v4_ota2_pair = @m.xdut.xref.xmult.xota2a.xinb.msky130_fd_pr__nfet_01v8[gmbs]
let gm_v4_ota2_load = @m.xdut.xref.xmult.xota2a.xcopy1.msky130_fd_pr__pfet_01v8[gm]
let gds_v4_ota2_load = @m.xdut.xref.xmult.xota2a.xcopy1.msky130_fd_pr__pfet_01v8[gds]
let gmbs_v4_ota2_load = @m.xdut.xref.xmult.xota2a.xcopy1.msky130_fd_pr__pfet_01v8[gmbs]
let gm_v4_ota3_load = @m.xdut.xref.xmult.xota3.xcopya1.msky130_fd_pr__pfet_01v8[gm]
let gds_v4_ota3_load = @m.xdut.xref.xmult.xota3.xcopya1.msky130_fd_pr__pfet_01v8[gds]
let gmbs_v4_ota3_load = @m.xdut.xref.xmult.xota3.xcopya1.msky130_fd_pr__pfet_01v8[gmbs]
let gm_v4_ota3_sink = @m.xdut.xref.xmult.xota3.xsink1.msky130_fd_pr__nfet_01v8[gm]
let gds_v4_ota3_sink = @m.xdut.xref.xmult.xota3.xsink1.msky130_fd_pr__nfet_01v8[gds]
let gmbs_v4_ota3_sink = @m.xdut.xref.xmult.xota3.xsink1.msky130_fd_pr__nfet_01v8[gmbs]
ac lin 1 10k 10k
let i_z_source = (op1.gm_z_source*(v(xdut.xref.xmult.pcas) - v(xdut.xref.xmult.xccii.sz)) + op1.gds_z_source*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xccii.sz)) + op1.gmbs_z_source*(v(vdd) - v(xdut.xref.xmult.xccii.sz)))*1e9
let re_z_source = real(i_z_source)
let im_z_source = imag(i_z_source)
echo "z_source_re_na = $&re_z_source"
echo "z_source_im_na = $&im_z_source"
let i_z_sink = (op1.gm_z_sink*(v(xdut.xref.xmult.ncas) - v(xdut.xref.xmult.xccii.sinkz_drain)) + op1.gds_z_sink*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xccii.sinkz_drain)) + op1.gmbs_z_sink*(0 - v(xdut.xref.xmult.xccii.sinkz_drain)))*1e9
let re_z_sink = real(i_z_sink)
let im_z_sink = imag(i_z_sink)
echo "z_sink_re_na = $&re_z_sink"
echo "z_sink_im_na = $&im_z_sink"
let i_z_ota1_pair = (op1.gm_z_ota1_pair*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xota1.source_b)) + op1.gds_z_ota1_pair*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xota1.source_b)) + op1.gmbs_z_ota1_pair*(0 - v(xdut.xref.xmult.xota1.source_b)))*1e9
let re_z_ota1_pair = real(i_z_ota1_pair)
let im_z_ota1_pair = imag(i_z_ota1_pair)
echo "z_ota1_pair_re_na = $&re_z_ota1_pair"
echo "z_ota1_pair_im_na = $&im_z_ota1_pair"
let i_z_ota1_load = (op1.gm_z_ota1_load*(v(xdut.xref.xmult.xota1.drain_a) - v(xdut.xref.xmult.xota1.copy_mid)) + op1.gds_z_ota1_load*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xota1.copy_mid)) + op1.gmbs_z_ota1_load*(v(vdd) - v(xdut.xref.xmult.xota1.copy_mid)))*1e9
let re_z_ota1_load = real(i_z_ota1_load)
let im_z_ota1_load = imag(i_z_ota1_load)
echo "z_ota1_load_re_na = $&re_z_ota1_load"
echo "z_ota1_load_im_na = $&im_z_ota1_load"
let i_x_source = (op1.gm_x_source*(v(xdut.xref.xmult.pcas) - v(xdut.xref.xmult.xccii.sx)) + op1.gds_x_source*(v(xdut.x) - v(xdut.xref.xmult.xccii.sx)) + op1.gmbs_x_source*(v(vdd) - v(xdut.xref.xmult.xccii.sx)))*1e9
let re_x_source = real(i_x_source)
let im_x_source = imag(i_x_source)
echo "x_source_re_na = $&re_x_source"
echo "x_source_im_na = $&im_x_source"
let i_x_sink = (op1.gm_x_sink*(v(xdut.xref.xmult.ncas) - v(xdut.xref.xmult.xccii.sinkx_drain)) + op1.gds_x_sink*(v(xdut.x) - v(xdut.xref.xmult.xccii.sinkx_drain)) + op1.gmbs_x_sink*(0 - v(xdut.xref.xmult.xccii.sinkx_drain)))*1e9
let re_x_sink = real(i_x_sink)
let im_x_sink = imag(i_x_sink)
echo "x_sink_re_na = $&re_x_sink"
echo "x_sink_im_na = $&im_x_sink"
let i_v4_ota2_pair = (op1.gm_v4_ota2_pair*(v(xdut.xref.xmult.z) - v(xdut.xref.xmult.xota2a.source_b)) + op1.gds_v4_ota2_pair*(v(xdut.xref.xmult.v4) - v(xdut.xref.xmult.xota2a.source_b)) + op1.gmbs_v4_ota2_pair*(0 - v(xdut.xref.xmult.xota2a.source_b)))*1e9
let re_v4_ota2_pair = real(i_v4_ota2_pair)
let im_v4_ota2_pair = imag(i_v4_ota2_pair)
echo "v4_ota2_pair_re_na = $&re_v4_ota2_pair"
echo "v4_ota2_pair_im_na = $&im_v4_ota2_pair"
let i_v4_ota2_load = (op1.gm_v4_ota2_load*(v(xdut.xref.xmult.xota2a.drain_a) - v(xdut.xref.xmult.xota2a.copy_mid)) + op1.gds_v4_ota2_load*(v(xdut.xref.xmult.v4) - v(xdut.xref.xmult.xota2a.copy_mid)) + op1.gmbs_v4_ota2_load*(v(vdd) - v(xdut.xref.xmult.xota2a.copy_mid)))*1e9
let re_v4_ota2_load = real(i_v4_ota2_load)
let im_v4_ota2_load = imag(i_v4_ota2_load)
echo "v4_ota2_load_re_na = $&re_v4_ota2_load"
echo "v4_ota2_load_im_na = $&im_v4_ota2_load"
let i_v4_ota3_load = (op1.gm_v4_ota3_load*(v(xdut.xref.xmult.xota3.drain_a) - v(xdut.xref.xmult.xota3.copya_mid)) + op1.gds_v4_ota3_load*(v(xdut.xref.xmult.v4) - v(xdut.xref.xmult.xota3.copya_mid)) + op1.gmbs_v4_ota3_load*(v(vdd) - v(xdut.xref.xmult.xota3.copya_mid)))*1e9
let re_v4_ota3_load = real(i_v4_ota3_load)
let im_v4_ota3_load = imag(i_v4_ota3_load)
echo "v4_ota3_load_re_na = $&re_v4_ota3_load"
echo "v4_ota3_load_im_na = $&im_v4_ota3_load"
let i_v4_ota3_sink = (op1.gm_v4_ota3_sink*(v(xdut.xref.xmult.xota3.mirror) - v(xdut.xref.xmult.xota3.sink_mid)) + op1.gds_v4_ota3_sink*(v(xdut.xref.xmult.v4) - v(xdut.xref.xmult.xota3.sink_mid)) + op1.gmbs_v4_ota3_sink*(0 - v(xdut.xref.xmult.xota3.sink_mid)))*1e9
let re_v4_ota3_sink = real(i_v4_ota3_sink)
let im_v4_ota3_sink = imag(i_v4_ota3_sink)
echo "v4_ota3_sink_re_na = $&re_v4_ota3_sink"
echo "v4_ota3_sink_im_na = $&im_v4_ota3_sink"
let vout_10k_db = db(v(vout))
echo "vout_10k_db = $&vout_10k_db"
.endc
.end

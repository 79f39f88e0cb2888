dolquietref start-up on a 2.5 ms supply ramp, en tied to the supply
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.options reltol=1e-5
.csparam logic_level = {vdd/2}

* 2.5 ms supply ramp, en and trim code 100 through their pins
vdd vdd 0 pwl(0 0 2.5m {vdd})
xpins vdd 0 en_pin trim0 trim1 trim2 ref_pins

xseq vdd 0 en_pin pgood byp clk_req seq_drive
xdut vdd 0 en_pin byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vout) v(xdut.xref.vbg) v(byp) v(pgood) v(xdut.top) v(clk_req) v(xdut.x) v(xdut.xref.vref_y) @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 1u 4.5m 0 10u
let vout = v(vout)
let vbg = v(xdut.xref.vbg)
let i_bias = @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)
wrdata startup.txt supply vout vbg i_bias

* times from the start of the supply ramp
meas tran t_byp when v(byp)=0.8 fall=1
let byp_fall_ms = t_byp*1e3
echo "byp_fall_ms = $&byp_fall_ms"
meas tran vout_end_v find v(vout) at=4.5m

* conveyor x against vref_y 1 us before byp falls
let t_held = t_byp - 1u
meas tran x_held_v find v(xdut.x) at=$&t_held
meas tran y_held_v find v(xdut.xref.vref_y) at=$&t_held
let x_minus_y_mv = (x_held_v - y_held_v)*1e3
echo "x_minus_y_mv = $&x_minus_y_mv"

* pgood and byp at the bridge threshold
meas tran t_pgood when v(pgood)=$&logic_level rise=last
meas tran t_open when v(byp)=$&logic_level fall=1 td=$&t_pgood
let byp_cycles = (t_open - t_pgood)/10u
echo "byp_cycles = $&byp_cycles"
let pgood_ms = t_pgood*1e3
echo "pgood_ms = $&pgood_ms"
meas tran pgood_top_v find v(xdut.top) at=$&t_pgood
meas tran pgood_vdd_v find v(vdd) at=$&t_pgood

* edges of pgood and clk_req at the threshold of the sequencer's input bridge
let points = length(time)
let high = v(pgood) gt logic_level
let steps = high[1,points-1] - high[0,points-2]
let pgood_rises = floor(mean(steps gt 0)*(points - 1) + 0.5)
let pgood_falls = floor(mean(steps lt 0)*(points - 1) + 0.5)
echo "pgood_rises = $&pgood_rises"
echo "pgood_falls = $&pgood_falls"
let request = v(clk_req) gt logic_level
let steps = request[1,points-1] - request[0,points-2]
let clk_req_rises = floor(mean(steps gt 0)*(points - 1) + 0.5)
let clk_req_falls = floor(mean(steps lt 0)*(points - 1) + 0.5)
echo "clk_req_rises = $&clk_req_rises"
echo "clk_req_falls = $&clk_req_falls"
.endc
.end

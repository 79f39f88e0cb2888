dolquietref start-up and re-enable probes, en low for tlow (given by --at tlow=...)
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.options reltol=1e-5
.csparam tlow = {tlow}

* supply ramp, enable, disable at 1.5 ms, enable again
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 20u 0 20.03u {vdd} 1.5m {vdd} 1.50003m 0 {1.5m+tlow} 0 {1.50003m+tlow} {vdd})
ren en_src en_pin 1k
cen en_pin 0 2p
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xseq vdd 0 en_pin pgood byp clk_req seq_drive
xdut vdd 0 en_pin byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

.control
set wr_singlescale
set wr_vecnames
save v(en_pin) v(vout) v(xdut.xref.vbg) @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save v(xdut.top) v(xdut.xref.drive) v(xdut.xref.kick) v(xdut.xref.xstart.release) v(xdut.xref.bias)
save v(xdut.xref.inp) v(xdut.xref.xcore.emitter) v(xdut.xref.xfilt.nbyp)
save @c.xdut.xref.xamp.xcc.c1[i] @m.xdut.xref.xamp.xm6.msky130_fd_pr__nfet_01v8[ibd]
save @r.xdut.xref.xcore.xr2a0.x0.rhead[i] @r.xdut.xref.xcore.xr2b0.x0.rhead[i]
tran 100n 5.6m 0 2u
let en = v(en_pin)
let vout = v(vout)
let vbg = v(xdut.xref.vbg)
let i_bias = @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt en vout vbg i_bias

* vbg dip at the first enable
meas tran vbg_min_v min v(xdut.xref.vbg) from=19u to=40u
let window = (time ge 19u) * (time le 40u)
let t_dip = vecmax(time * window * (vbg le vbg_min_v + 1u))
meas tran t_en when v(en_pin)=0.8 rise=1
let dip_after_en_ns = (t_dip - t_en)*1e9
echo "dip_after_en_ns = $&dip_after_en_ns"
meas tran t_down when v(xdut.xref.vbg)=-10m fall=1 from=19u
meas tran t_up when v(xdut.xref.vbg)=-10m rise=1 from=$&t_dip
let below_ns = (t_up - t_down)*1e9
echo "below_ns = $&below_ns"

* start-up and op-amp nodes at the dip
meas tran drive_before_v find v(xdut.xref.drive) at=19u
meas tran drive_dip_v find v(xdut.xref.drive) at=$&t_dip
meas tran kick_dip_v find v(xdut.xref.kick) at=$&t_dip
meas tran release_dip_v find v(xdut.xref.xstart.release) at=$&t_dip
meas tran bias_dip_v find v(xdut.xref.bias) at=$&t_dip

* charge taken from top up to the dip, by the miller capacitor and by the two core branches
let miller_ua = @c.xdut.xref.xamp.xcc.c1[i]*1e6
let miller_pa = miller_ua*1e6
let branches_pa = (@r.xdut.xref.xcore.xr2a0.x0.rhead[i] + @r.xdut.xref.xcore.xr2b0.x0.rhead[i])*1e12
meas tran miller_dip_ua find miller_ua at=$&t_dip
meas tran miller_pc integ miller_pa from=19u to=$&t_dip
meas tran branches_pc integ branches_pa from=19u to=$&t_dip

* junction voltages at the dip
* Every bulk and base below is vss, so each node voltage is the bias of its junction.
* m6 of the op-amp is the only nfet drain on top, and top is also the nwell of the trim switches.
meas tran top_dip_v find v(xdut.top) at=$&t_dip
meas tran vbg_dip_v find v(xdut.xref.vbg) at=$&t_dip
meas tran nbyp_dip_v find v(xdut.xref.xfilt.nbyp) at=$&t_dip
meas tran vout_dip_v find v(vout) at=$&t_dip
meas tran emitter_q1_dip_v find v(xdut.xref.inp) at=$&t_dip
meas tran emitter_q2_dip_v find v(xdut.xref.xcore.emitter) at=$&t_dip
let m6_junction_pa = @m.xdut.xref.xamp.xm6.msky130_fd_pr__nfet_01v8[ibd]*1e12
meas tran m6_junction_dip_pa find m6_junction_pa at=$&t_dip

* vout while en is low and after
let t_back = 1.5m + tlow
meas tran vout_before_v find v(vout) at=1.5m
meas tran vout_low_min_v min v(vout) from=1.5m to=$&t_back
meas tran vout_after_min_v min v(vout) from=$&t_back to=5.6m
meas tran vout_end_v find v(vout) at=5.6m
.endc
.end

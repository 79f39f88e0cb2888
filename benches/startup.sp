dolquietref start-up with the sequencer acting
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.options reltol=1e-5

.param ten=20u
.param tedge=30n

* supply ramp, enable after it
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en_pin 1k
cen en_pin 0 2p
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* 100 khz bench clock, stopped by the buffered byp level
* a tanh of a sine gives edges of about 30 ns with no breakpoints, so once byp has
* fallen the clock is gone and the rest of the run takes long steps
bclk clk_src 0 v = v(byp) * 0.5 * (1 + tanh(117 * sin(2 * pi * 100k * (time - 2.5u))))
rclk clk_src clk_pin 1k
cclk clk_pin 0 2p

* sequencer rtl
abridge_in [clk_pin en_pin] [clk_d en_d] seq_in
aseq [clk_d en_d] [byp_d] seq_rtl
abridge_out [byp_d] [byp_dac] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_rtl d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/logic/dolquietref_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n

* byp through the kit buffer
rbyp byp_dac byp_in 1k
xbuf byp_in 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2

xdut vdd 0 en_pin byp trim0 trim1 trim2 vout dolquietref
xload vout 0 gate_load

.control
set wr_singlescale
set wr_vecnames
save v(en_pin) v(vout) v(xdut.xref.vbg) v(byp) @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 100n 3.5m 0 2u
let en = v(en_pin)
let vout = v(vout)
let vbg = v(xdut.xref.vbg)
let i_bias = @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt en vout vbg i_bias
meas tran t_en when v(en_pin)=0.8 rise=1
meas tran t_byp when v(byp)=0.8 fall=1
let byp_fall_ms = (t_byp - t_en)*1e3
echo "byp_fall_ms = $&byp_fall_ms"
meas tran vout_end_v find v(vout) at=3.5m
.endc
.end

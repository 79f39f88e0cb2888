dolquietref re-enable with the supply up, en low for tlow (given by --at tlow=...)
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.options reltol=1e-5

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
save v(en_pin) v(vout) v(xdut.xref.vbg) v(byp) @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 100n 5.6m 0 2u
let en = v(en_pin)
let vout = v(vout)
let vbg = v(xdut.xref.vbg)
let i_bias = @m.xdut.xref.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt en vout vbg i_bias
.endc
.end

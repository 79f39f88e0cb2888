dolquietref model, core without the multiplier
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include $ROOT/model/decks/core_netlist.spice

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
echo "vbg_v = $&v(vbg)"
let input_v = v(inp_amp) - v(inn)
echo "input_v = $&input_v"

* offset gain, 1 mv either way
alter vos dc = 1m
op
echo "vbg_plus_v = $&v(vbg)"
alter vos dc = -1m
op
echo "vbg_minus_v = $&v(vbg)"
alter vos dc = 0

* noise at vbg
noise v(vbg) vos dec 20 0.1 100k 1
setplot previous
write core_noise.raw

* impedance at vbg
alter @ivbg[acmag] = 1
ac dec 20 0.1 100k
let zvbg = v(vbg)
wrdata core_impedance.txt zvbg
.endc
.end

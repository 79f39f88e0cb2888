dolquietref model, core mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include $ROOT/model/decks/core_netlist.spice

.control
op
echo "vbg_v = $&v(vbg)"
let input_v = v(inp_amp) - v(inn)
echo "input_v = $&input_v"
.endc
.end

dolquietref model, multiplier mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include $ROOT/model/decks/multiplier_netlist.spice

.control
op
echo "isense_a = $&i(vsense)"
.endc
.end

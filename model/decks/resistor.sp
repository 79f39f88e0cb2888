dolquietref model, filter resistor
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vbyp byp 0 0

* 10 mv across the resistor, bypass open, multiplier output tied to vout
vbg vbg 0 dc {vout_level}
vout out 0 dc {vout_level - 0.01}
vsense vout out dc 0
xfilt vdd 0 vbg vout byp vout vout vout vout rfilter

.control
op
echo "isense_a = $&i(vsense)"
.endc
.end

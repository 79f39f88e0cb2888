dolquietref model, multiplier with its output held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include $ROOT/model/decks/multiplier_netlist.spice

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
echo "isense_a = $&i(vsense)"

* output current noise, 1 v per ampere
noise v(vout, sense) vy dec 20 0.1 100k 1
setplot previous
write multiplier_current.raw

* noise at the x terminal
noise v(x) vy dec 20 0.1 100k 1
setplot previous
write multiplier_x.raw

* admittance at vout
alter @vlevel[acmag] = 1
ac dec 20 0.1 100k
let ym = i(vsense) / v(vout)
wrdata multiplier_ym.txt ym
alter @vlevel[acmag] = 0

* transfers into the output current from x and from vref_y, impedance at vref_y
alter @vx[acmag] = 1
ac dec 20 0.1 100k
let gx = v(vout, sense)
wrdata multiplier_gx.txt gx
alter @vx[acmag] = 0
alter @vy[acmag] = 1
ac dec 20 0.1 100k
let gy = v(vout, sense)
wrdata multiplier_gy.txt gy
alter @vy[acmag] = 0
alter @iy[acmag] = 1
ac dec 20 0.1 100k
let zy = v(vref_y)
wrdata multiplier_zy.txt zy
.endc
.end

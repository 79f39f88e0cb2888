dolquietref output noise of the vref_y filter resistor body
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

* test current into vref_y, through 1 Gohm and a blocking capacitor
vinj inj 0 dc 0 ac 1
rinj inj inj_mid 1g
cinj inj_mid xdut.xref.vref_y 1u

.control
op
echo "byp_v = $&v(byp)"
let vref_y_v = v(xdut.xref.vref_y)
echo "vref_y_v = $&vref_y_v"
let temp_c = @r.xdut.xref.xbias.xry8.x0.rend2[temp]
echo "temp_c = $&temp_c"
let kelvin = temp_c + 273.15

* chain resistance
* The test current is taken as the chain current at 0.1 Hz, where the filter capacitor
* carries less than 0.1 % of it.
ac lin 1 0.1 0.1
let r_body_mohm = real((v(xdut.xref.vref_y) - v(xdut.xref.xbias.ydiode))/(-i(vinj)))/1e6
echo "r_body_mohm = $&r_body_mohm"
let r_body = r_body_mohm*1e6

* filter capacitance and pole
ac dec 50 10 100k
let i_in = -i(vinj)
let c_node_pf = imag(i_in/v(xdut.xref.vref_y))/(2*pi*real(frequency))*1e12
meas ac c_vref_y_pf find c_node_pf at=1k
let pole_hz = 1/(2*pi*ac1.r_body*c_vref_y_pf*1e-12)
echo "pole_hz = $&pole_hz"

* transfer from vref_y to vout
let gain = abs(v(vout)/v(xdut.xref.vref_y))
meas ac gain_10 find gain at=10
meas ac gain_1k find gain at=1k
meas ac gain_10k find gain at=10k

* body noise at vout, as 4kTR through the filter pole and the transfer
let vn_body = sqrt(4*boltz*op1.kelvin*ac1.r_body)
let vn_body_nv = vn_body*1e9
echo "vn_body_nv = $&vn_body_nv"
let density = vn_body/sqrt(1 + (real(frequency)/pole_hz)^2)*gain
let density_nv = density*1e9
meas ac vn_10k_nv find density_nv at=10k

* the same as 4kT/R into the whole impedance from vref_y to vout, as a check
let direct = sqrt(4*boltz*op1.kelvin/ac1.r_body)*abs(v(vout)/i_in)

* trapezoidal power from 10 hz to 100 khz
let f = real(frequency)
let last = length(f) - 1
let step = f[1,last] - f[0,last-1]
let power = density^2
let power_direct = direct^2
let band = step*(power[1,last] + power[0,last-1])/2
let band_direct = step*(power_direct[1,last] + power_direct[0,last-1])/2
let vn_int_uv = sqrt(mean(band)*length(band))*1e6
let vn_direct_uv = sqrt(mean(band_direct)*length(band_direct))*1e6
echo "vn_int_uv = $&vn_int_uv"
echo "vn_direct_uv = $&vn_direct_uv"
.endc
.end

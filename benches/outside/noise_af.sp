dolquietref output noise with the flicker exponent of the small pnp set to af_small (given by --at af_small=...)
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice
.csparam af_small = {af_small}

vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vdd}
xpins vdd 0 en trim0 trim1 trim2 ref_pins
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
set wr_singlescale
set wr_vecnames
set q1_units = ( 0 1 2 3 )
set q2_units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 )
op
echo "byp_v = $&v(byp)"

* pnp flicker share with the kit's exponent
* $unit[0] ends the variable's name, which would otherwise run on through the dot
let af_kit = @xdut.xref.xcore.xq1_0:sky130_fd_pr__pnp_05v5_w0p68l0p68_model[af]
echo "af_kit = $&af_kit"
noise v(vout) vdd dec 50 10 100k 1
let pnp_power = 0
foreach unit $q1_units
  let pnp_power = pnp_power + onoise_total_q.xdut.xref.xcore.xq1_$unit[0].qsky130_fd_pr__pnp_05v5_w0p68l0p68_1overf^2
end
foreach unit $q2_units
  let pnp_power = pnp_power + onoise_total_q.xdut.xref.xcore.xq2_$unit[0].qsky130_fd_pr__pnp_05v5_w0p68l0p68_1overf^2
end
let pnp_flicker_kit_uv = sqrt(pnp_power)*1e6
let vn_kit_uv = onoise_total*1e6
echo "pnp_flicker_kit_uv = $&pnp_flicker_kit_uv"
echo "vn_kit_uv = $&vn_kit_uv"

* the same with the new exponent
* The kit defines the model inside the pnp subcircuit, so every unit has its own copy,
* named after the unit, and each copy is altered.
foreach unit $q1_units
  altermod xdut.xref.xcore.xq1_$unit:sky130_fd_pr__pnp_05v5_w0p68l0p68_model af = $&af_small
end
foreach unit $q2_units
  altermod xdut.xref.xcore.xq2_$unit:sky130_fd_pr__pnp_05v5_w0p68l0p68_model af = $&af_small
end
let af_q1 = @xdut.xref.xcore.xq1_3:sky130_fd_pr__pnp_05v5_w0p68l0p68_model[af]
let af_q2 = @xdut.xref.xcore.xq2_95:sky130_fd_pr__pnp_05v5_w0p68l0p68_model[af]
echo "af_q1 = $&af_q1"
echo "af_q2 = $&af_q2"
noise v(vout) vdd dec 50 10 100k 1
let pnp_power = 0
foreach unit $q1_units
  let pnp_power = pnp_power + onoise_total_q.xdut.xref.xcore.xq1_$unit[0].qsky130_fd_pr__pnp_05v5_w0p68l0p68_1overf^2
end
foreach unit $q2_units
  let pnp_power = pnp_power + onoise_total_q.xdut.xref.xcore.xq2_$unit[0].qsky130_fd_pr__pnp_05v5_w0p68l0p68_1overf^2
end
let pnp_flicker_uv = sqrt(pnp_power)*1e6
echo "pnp_flicker_uv = $&pnp_flicker_uv"
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end

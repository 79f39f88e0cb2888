dolquietref output over temperature
.include $ROOT/benches/harness.spice
.include $ROOT/circuits/dolquietref.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xen vdd en 0 pin_drive

* trim code 100, then every code for the datasheet
vt2 level2 0 {vdd}
vt1 level1 0 0
vt0 level0 0 0
xt2 level2 trim2 0 pin_drive
xt1 level1 trim1 0 pin_drive
xt0 level0 trim0 0 pin_drive
vbyp byp_level 0 0
xbyp byp_level byp vddd 0 byp_drive
xdut vdd 0 en byp trim0 trim1 trim2 vout pgood dolquietref
xload vout 0 gate_load

* start the solver near the working point, away from false solutions of res_xhigh_po
.nodeset v(xdut.xref.vbg)=1.2 v(vout)=1.2 v(xdut.top)=1.236 v(xdut.xref.vref_y)=0.65

.control
op
echo "byp_v = $&v(byp)"
* one operating point a temperature, because a dc sweep over temperature can step
* into a false solution of the kit's behavioural res_xhigh_po bodies
echo "temp-sweep v(vout)" > tc.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  op
  echo "$t $&v(vout)" >> tc.txt
end

echo "code temp vout" > tc_trim.txt
let supply = @vt2[dc]
set high = "$&supply"
foreach code 000 001 010 011 100 101 110 111
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  if $code ge 100
    alter vt2 dc = $high
  end
  if $code % 100 ge 10
    alter vt1 dc = $high
  end
  if $code % 10 ge 1
    alter vt0 dc = $high
  end
  foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
    option temp = $t
    op
    echo "$code $t $&v(vout)" >> tc_trim.txt
  end
end
.endc
.end

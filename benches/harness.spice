.subckt gate_load in vss
* 2 pf buffer gate, about 8.5 ff/um2 in inversion
xm vss in vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends gate_load

.subckt pin_drive level pin vss
* source impedance and input pin load
rs level pin 1k
cp pin vss 50f
.ends pin_drive

.subckt byp_drive level byp vddd vss
* bench level through the kit buffer, as the sequencer drives byp
rs level a 1k
cp a vss 20f
xbuf a vss vss vddd vddd byp sky130_fd_sc_hd__buf_2
.ends byp_drive

.subckt ref_pins vdd vss en trim0 trim1 trim2
* en high with the supply, trim code 100
xen vdd en vss pin_drive
xt2 vdd trim2 vss pin_drive
xt1 vss trim1 vss pin_drive
xt0 vss trim0 vss pin_drive
.ends ref_pins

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

.subckt seq_drive vdd vss en_pin pgood byp clk_req
* 100 khz bench clock, digital. the breakpoints of an analog clock source set the solver's
* steps at every edge and took most of the run time of the start-up benches.
vcntl cntl vss 0
aosc cntl clk_d bench_clock
.model bench_clock d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n

* sequencer rtl, inputs in declaration order (clk, en, pgood), outputs (byp, clk_req)
abridge_in [en_pin pgood] [en_d pgood_d] seq_in
aseq [clk_gated en_d pgood_d] [byp_d clk_req_d] seq_rtl
abridge_out [byp_d clk_req_d] [byp_dac clk_req] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_rtl d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/logic/dolquietref_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n

* clock gate of the system clock, a latch open while the clock is low and an and, so the
* sequencer is clocked only while it asserts clk_req. it stays digital because a kit gate
* cell on the 100 khz edges more than doubles the run time of the start-up benches.
aclk_inv clk_d clk_low gate_inv
agate_latch clk_req_d clk_low null null gate_enable null gate_latch
agate_and [clk_d gate_enable] clk_gated gate_and
.model gate_inv d_inverter rise_delay=1n fall_delay=1n
.model gate_latch d_dlatch data_delay=1n enable_delay=1n set_delay=1n reset_delay=1n ic=0
.model gate_and d_and rise_delay=1n fall_delay=1n

* byp through the kit buffer
rbyp byp_dac byp_in 1k
xbuf byp_in vss vss vdd vdd byp sky130_fd_sc_hd__buf_2
.ends seq_drive

.subckt bgr_opamp vdd vss bias inp inn out drive

* tail, gm/id 13 at 4 ua
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16

* input pair, gm/id 18 at 2 ua
* Each device is 2000 um2 for 0.24 mV of offset, and wide so that it fits under 1.62 V at -40 C.
xm1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=5 ad=116 as=116 pd=800.58 ps=800.58
xm2 drive inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=5 ad=116 as=116 pd=800.58 ps=800.58

* mirror load, gm/id 24 at 2 ua, 2100 um2 against offset and flicker noise
* Weak inversion is needed at 125 C, where the inputs sit at 0.52 V.
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=264 l=8 ad=76.56 as=76.56 pd=528.58 ps=528.58
xm4 drive mirror vss vss sky130_fd_pr__nfet_01v8 w=264 l=8 ad=76.56 as=76.56 pd=528.58 ps=528.58

* second stage, gm/id 24 at 3.5 ua, load gm/id 13 at 12 ua
xm6 out drive vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xm7 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64

* miller capacitor, 1.7 pF for 50 degrees at fast_hot
xcc drive out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends

.subckt bgr_core vbg vss trim0 trim1 trim2 top inp inn

* bipolar pair, 4 and 96 small units for a 1:24 ratio
* Four 0.68 um units make about 1/300 of the base-current flicker power of one 3.4 um unit at
* the same current, because their model has af 1.61 against 1.30. The 1:24 ratio lowers the
* gain on op-amp noise and offset to about 7.
* placed as a 25x4 common-centroid array, one q1 unit in the middle of each column
xq1_0 vss vss inp sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_1 vss vss inp sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_2 vss vss inp sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_3 vss vss inp sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_0 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_1 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_9 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_10 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_11 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_12 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_13 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_14 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_15 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_16 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_17 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_18 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_19 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_20 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_21 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_22 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_23 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_24 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_25 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_26 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_27 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_28 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_29 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_30 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_31 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_32 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_33 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_34 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_35 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_36 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_37 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_38 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_39 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_40 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_41 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_42 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_43 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_44 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_45 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_46 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_47 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_48 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_49 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_50 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_51 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_52 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_53 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_54 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_55 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_56 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_57 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_58 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_59 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_60 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_61 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_62 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_63 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_64 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_65 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_66 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_67 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_68 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_69 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_70 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_71 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_72 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_73 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_74 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_75 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_76 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_77 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_78 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_79 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_80 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_81 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_82 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_83 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_84 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_85 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_86 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_87 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_88 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_89 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_90 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_91 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_92 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_93 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_94 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_95 vss vss emitter sky130_fd_pr__pnp_05v5_W0p68L0p68

* r1, three units of the 21.7 um cell shared with r2 and the divider
xr1a inn r1m1 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr1b r1m1 r1m2 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr1c r1m2 emitter vss sky130_fd_pr__res_high_po_0p69 l=21.7

* r2 of the q1 branch, 17 units and a short trim piece
xr2a0 a0 a1 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a1 a1 a2 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a2 a2 a3 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a3 a3 a4 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a4 a4 a5 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a5 a5 a6 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a6 a6 a7 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a7 a7 a8 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a8 a8 a9 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a9 a9 a10 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a10 a10 a11 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a11 a11 a12 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a12 a12 a13 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a13 a13 a14 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a14 a14 a15 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a15 a15 a16 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a16 a16 a17 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2a17 a17 inp vss sky130_fd_pr__res_high_po_0p69 l=5

* r2 of the q2 branch
xr2b0 b0 b1 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b1 b1 b2 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b2 b2 b3 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b3 b3 b4 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b4 b4 b5 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b5 b5 b6 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b6 b6 b7 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b7 b7 b8 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b8 b8 b9 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b9 b9 b10 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b10 b10 b11 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b11 b11 b12 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b12 b12 b13 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b13 b13 b14 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b14 b14 b15 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b15 b15 b16 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b16 b16 b17 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xr2b17 b17 inn vss sky130_fd_pr__res_high_po_0p69 l=5

* trim segments
* They sit at the top end, where a pmos with its gate at 0 V has 1.2 V of drive at every corner.
* A low bit shorts its segment, so code 100 leaves only the 4-lsb segment in series.
xta2 top ta2 vss sky130_fd_pr__res_high_po_0p69 l=8.4
xta1 ta2 ta1 vss sky130_fd_pr__res_high_po_0p69 l=3.96
xta0 ta1 a0 vss sky130_fd_pr__res_high_po_0p69 l=1.74
xtb2 top tb2 vss sky130_fd_pr__res_high_po_0p69 l=8.4
xtb1 tb2 tb1 vss sky130_fd_pr__res_high_po_0p69 l=3.96
xtb0 tb1 b0 vss sky130_fd_pr__res_high_po_0p69 l=1.74

* trim switches, nwell on top, about 300 ohm on at 1.2 V of drive
xsa2 top trim2 ta2 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsa1 ta2 trim1 ta1 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsa0 ta1 trim0 a0 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb2 top trim2 tb2 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb1 tb2 trim1 tb1 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb0 tb1 trim0 b0 top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output divider, 1 to 31 units, about 3.8 ua
* The flat-tc level of this core lies above 1.2 V, so vbg is a divided copy of top.
xdt top vbg vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb0 vbg d1 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb1 d1 d2 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb2 d2 d3 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb3 d3 d4 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb4 d4 d5 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb5 d5 d6 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb6 d6 d7 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb7 d7 d8 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb8 d8 d9 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb9 d9 d10 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb10 d10 d11 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb11 d11 d12 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb12 d12 d13 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb13 d13 d14 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb14 d14 d15 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb15 d15 d16 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb16 d16 d17 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb17 d17 d18 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb18 d18 d19 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb19 d19 d20 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb20 d20 d21 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb21 d21 d22 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb22 d22 d23 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb23 d23 d24 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb24 d24 d25 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb25 d25 d26 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb26 d26 d27 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb27 d27 d28 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb28 d28 d29 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb29 d29 d30 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdb30 d30 d31 vss sky130_fd_pr__res_high_po_0p69 l=21.7
xdbf d31 vss vss sky130_fd_pr__res_high_po_0p69 l=1
.ends

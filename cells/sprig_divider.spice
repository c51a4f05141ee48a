.subckt sprig_divider VOUT VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VTAP

* string
* one width throughout so that the ratio tracks; 8 heads below t8 and 72 above hold code 8 at 10:1 whatever the heads do
* 64 segments of 65.9 kohm, mid after the 32nd at 0.552 VOUT
xru64 VOUT u63 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru63 u63 u62 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru62 u62 u61 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru61 u61 u60 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru60 u60 u59 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru59 u59 u58 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru58 u58 u57 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru57 u57 u56 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru56 u56 u55 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru55 u55 u54 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru54 u54 u53 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru53 u53 u52 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru52 u52 u51 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru51 u51 u50 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru50 u50 u49 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru49 u49 u48 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru48 u48 u47 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru47 u47 u46 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru46 u46 u45 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru45 u45 u44 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru44 u44 u43 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru43 u43 u42 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru42 u42 u41 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru41 u41 u40 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru40 u40 u39 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru39 u39 u38 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru38 u38 u37 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru37 u37 u36 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru36 u36 u35 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru35 u35 u34 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru34 u34 u33 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru33 u33 mid VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru32 mid u31 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru31 u31 u30 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru30 u30 u29 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru29 u29 u28 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru28 u28 u27 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru27 u27 u26 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru26 u26 u25 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru25 u25 u24 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru24 u24 u23 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru23 u23 u22 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru22 u22 u21 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru21 u21 u20 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru20 u20 u19 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru19 u19 u18 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru18 u18 u17 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru17 u17 u16 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru16 u16 u15 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru15 u15 u14 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru14 u14 u13 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru13 u13 u12 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru12 u12 u11 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru11 u11 u10 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru10 u10 u9 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru9 u9 u8 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru8 u8 u7 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru7 u7 u6 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru6 u6 u5 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru5 u5 u4 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru4 u4 u3 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru3 u3 u2 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru2 u2 u1 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
xru1 u1 t0 VSS sky130_fd_pr__res_high_po w=0.35 l=65.218
* tap steps of 1.79 to 2.00 kohm, each 0.4 % of ratio, code 15 lowest
xrt0 t0 t1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.040
xrt1 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.024
xrt2 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.007
xrt3 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=0.991
xrt4 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=0.975
xrt5 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=0.960
xrt6 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=0.944
xrt7 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=0.929
xrt8 t8 t9 VSS sky130_fd_pr__res_high_po w=0.35 l=0.914
xrt9 t9 t10 VSS sky130_fd_pr__res_high_po w=0.35 l=0.899
xrt10 t10 t11 VSS sky130_fd_pr__res_high_po w=0.35 l=0.884
xrt11 t11 t12 VSS sky130_fd_pr__res_high_po w=0.35 l=0.870
xrt12 t12 t13 VSS sky130_fd_pr__res_high_po w=0.35 l=0.855
xrt13 t13 t14 VSS sky130_fd_pr__res_high_po w=0.35 l=0.841
xrt14 t14 t15 VSS sky130_fd_pr__res_high_po w=0.35 l=0.827
* 457 kohm under the lowest tap
xrbase t15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=458.554

* compensation
* the top capacitor is split at mid so that neither unit carries more than about 4.05 V at 9 V
* each section keeps R C equal with the string's own capacitance counted: half of each section's at its ends, plus the tap tree and the buffer gate at t8
* 1.10 pF, carries the string capacitance at mid
xca VOUT mid sky130_fd_pr__cap_mim_m3_1 w=23.30 l=23.30
* 1.00 pF unit
xcb mid t8 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 4.30 pF, 4.52 times the unit less the load at t8
xcc t8 VSS sky130_fd_pr__cap_mim_m3_1 w=46.22 l=46.22

* tap selector
* binary tree of transmission gates, one level per trim bit, so that TRIM needs no separate decoder
* 68 devices against 168 for a 4-to-16 decoder and 16 gates, which sets much of the whole-circuit run time
* minimum low-threshold gates, so that a tap at 0.93 V still passes at 1.62 V and -30 C
xinv0 TRIM0 trimb0 VDD VSS sprig_divider_inv
xinv1 TRIM1 trimb1 VDD VSS sprig_divider_inv
xinv2 TRIM2 trimb2 VDD VSS sprig_divider_inv
xinv3 TRIM3 trimb3 VDD VSS sprig_divider_inv
xs1n0 t0 trimb0 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p0 t0 TRIM0 m1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n1 t1 TRIM0 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p1 t1 trimb0 m1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n2 t2 trimb0 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p2 t2 TRIM0 m1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n3 t3 TRIM0 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p3 t3 trimb0 m1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n4 t4 trimb0 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p4 t4 TRIM0 m1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n5 t5 TRIM0 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p5 t5 trimb0 m1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n6 t6 trimb0 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p6 t6 TRIM0 m1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n7 t7 TRIM0 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p7 t7 trimb0 m1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n8 t8 trimb0 m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p8 t8 TRIM0 m1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n9 t9 TRIM0 m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p9 t9 trimb0 m1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n10 t10 trimb0 m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p10 t10 TRIM0 m1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n11 t11 TRIM0 m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p11 t11 trimb0 m1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n12 t12 trimb0 m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p12 t12 TRIM0 m1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n13 t13 TRIM0 m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p13 t13 trimb0 m1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n14 t14 trimb0 m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p14 t14 TRIM0 m1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n15 t15 TRIM0 m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p15 t15 trimb0 m1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n0 m1_0 trimb1 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p0 m1_0 TRIM1 m2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n1 m1_1 TRIM1 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p1 m1_1 trimb1 m2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n2 m1_2 trimb1 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p2 m1_2 TRIM1 m2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n3 m1_3 TRIM1 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p3 m1_3 trimb1 m2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n4 m1_4 trimb1 m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p4 m1_4 TRIM1 m2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n5 m1_5 TRIM1 m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p5 m1_5 trimb1 m2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n6 m1_6 trimb1 m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p6 m1_6 TRIM1 m2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n7 m1_7 TRIM1 m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p7 m1_7 trimb1 m2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n0 m2_0 trimb2 m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p0 m2_0 TRIM2 m3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n1 m2_1 TRIM2 m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p1 m2_1 trimb2 m3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n2 m2_2 trimb2 m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p2 m2_2 TRIM2 m3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n3 m2_3 TRIM2 m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p3 m2_3 trimb2 m3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4n0 m3_0 trimb3 VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4p0 m3_0 TRIM3 VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4n1 m3_1 TRIM3 VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4p1 m3_1 trimb3 VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wiring
Cw_u1 u1 VSS 0.5f
Cw_u2 u2 VSS 0.5f
Cw_u3 u3 VSS 0.5f
Cw_u4 u4 VSS 0.5f
Cw_u5 u5 VSS 0.5f
Cw_u6 u6 VSS 0.5f
Cw_u7 u7 VSS 0.5f
Cw_u8 u8 VSS 0.5f
Cw_u9 u9 VSS 0.5f
Cw_u10 u10 VSS 0.5f
Cw_u11 u11 VSS 0.5f
Cw_u12 u12 VSS 0.5f
Cw_u13 u13 VSS 0.5f
Cw_u14 u14 VSS 0.5f
Cw_u15 u15 VSS 0.5f
Cw_u16 u16 VSS 0.5f
Cw_u17 u17 VSS 0.5f
Cw_u18 u18 VSS 0.5f
Cw_u19 u19 VSS 0.5f
Cw_u20 u20 VSS 0.5f
Cw_u21 u21 VSS 0.5f
Cw_u22 u22 VSS 0.5f
Cw_u23 u23 VSS 0.5f
Cw_u24 u24 VSS 0.5f
Cw_u25 u25 VSS 0.5f
Cw_u26 u26 VSS 0.5f
Cw_u27 u27 VSS 0.5f
Cw_u28 u28 VSS 0.5f
Cw_u29 u29 VSS 0.5f
Cw_u30 u30 VSS 0.5f
Cw_u31 u31 VSS 0.5f
Cw_mid mid VSS 3f
Cw_u33 u33 VSS 0.5f
Cw_u34 u34 VSS 0.5f
Cw_u35 u35 VSS 0.5f
Cw_u36 u36 VSS 0.5f
Cw_u37 u37 VSS 0.5f
Cw_u38 u38 VSS 0.5f
Cw_u39 u39 VSS 0.5f
Cw_u40 u40 VSS 0.5f
Cw_u41 u41 VSS 0.5f
Cw_u42 u42 VSS 0.5f
Cw_u43 u43 VSS 0.5f
Cw_u44 u44 VSS 0.5f
Cw_u45 u45 VSS 0.5f
Cw_u46 u46 VSS 0.5f
Cw_u47 u47 VSS 0.5f
Cw_u48 u48 VSS 0.5f
Cw_u49 u49 VSS 0.5f
Cw_u50 u50 VSS 0.5f
Cw_u51 u51 VSS 0.5f
Cw_u52 u52 VSS 0.5f
Cw_u53 u53 VSS 0.5f
Cw_u54 u54 VSS 0.5f
Cw_u55 u55 VSS 0.5f
Cw_u56 u56 VSS 0.5f
Cw_u57 u57 VSS 0.5f
Cw_u58 u58 VSS 0.5f
Cw_u59 u59 VSS 0.5f
Cw_u60 u60 VSS 0.5f
Cw_u61 u61 VSS 0.5f
Cw_u62 u62 VSS 0.5f
Cw_u63 u63 VSS 0.5f
Cw_t0 t0 VSS 1f
Cw_t1 t1 VSS 1f
Cw_t2 t2 VSS 1f
Cw_t3 t3 VSS 1f
Cw_t4 t4 VSS 1f
Cw_t5 t5 VSS 1f
Cw_t6 t6 VSS 1f
Cw_t7 t7 VSS 1f
Cw_t8 t8 VSS 3f
Cw_t9 t9 VSS 1f
Cw_t10 t10 VSS 1f
Cw_t11 t11 VSS 1f
Cw_t12 t12 VSS 1f
Cw_t13 t13 VSS 1f
Cw_t14 t14 VSS 1f
Cw_t15 t15 VSS 1f
Cw_trimb0 trimb0 VSS 16f
Cw_trimb1 trimb1 VSS 8f
Cw_trimb2 trimb2 VSS 4f
Cw_trimb3 trimb3 VSS 2f
Cw_m1_0 m1_0 VSS 1f
Cw_m1_1 m1_1 VSS 1f
Cw_m1_2 m1_2 VSS 1f
Cw_m1_3 m1_3 VSS 1f
Cw_m1_4 m1_4 VSS 1f
Cw_m1_5 m1_5 VSS 1f
Cw_m1_6 m1_6 VSS 1f
Cw_m1_7 m1_7 VSS 1f
Cw_m2_0 m2_0 VSS 1f
Cw_m2_1 m2_1 VSS 1f
Cw_m2_2 m2_2 VSS 1f
Cw_m2_3 m2_3 VSS 1f
Cw_m3_0 m3_0 VSS 1f
Cw_m3_1 m3_1 VSS 1f
Cw_vtap VTAP VSS 4f
.ends sprig_divider

.subckt sprig_divider_inv A Y VDD VSS
* minimum size, static load only
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sprig_divider_inv


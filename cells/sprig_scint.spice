.subckt sprig_scint VDD VSS VIN VFB VCM SUM MID VINT P1 P1B P1E P1EB P2 P2B P2E P2EB RUN LIMH LIML

* Cs, three 67 fF units with their met3 plates on the driven side
xcs1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcs2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcs3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

* Ci, fifteen units
xci1 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci2 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci3 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci4 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci5 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci6 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci7 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci8 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci9 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci10 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci11 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci12 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci13 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci14 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci15 SUM MID sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

* Cz, one unit
xcz MID VINT sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

* two units load VINT in phase 1 only. phase 1 has a feedback factor near 1 and little load, and
* without them the loop crosses near 450 MHz, close to the folding poles of the ota.
xsl VINT p1load P1 P1B VDD VSS sprig_scint_bottomswitch
xcl1 p1load VSS sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcl2 p1load VSS sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

* bottom-plate switches
xsin VIN bottom P1 P1B VDD VSS sprig_scint_bottomswitch
xsfb VFB bottom P2 P2B VDD VSS sprig_scint_bottomswitch

* top-plate switches, opened first by the early phases
xscm VCM top P1E P1EB VDD VSS sprig_scint_topswitch
xssum SUM top P2E P2EB VDD VSS sprig_scint_topswitch

* resets
xscz MID VINT czreset czresetb VDD VSS sprig_scint_zeroswitch
xsci SUM MID cireset ciresetb VDD VSS sprig_scint_topswitch

* reset logic
xg1 runb RUN VDD VSS sprig_scint_inv
xg2 nolimit LIMH LIML VDD VSS sprig_scint_nor2
xg3 limitp1 P1B nolimit VDD VSS sprig_scint_nor2
xg4 ciresetb limitp1 runb VDD VSS sprig_scint_nor2
xg5 cireset ciresetb VDD VSS sprig_scint_inv
xg6 czreset P1B RUN VDD VSS sprig_scint_nand2
xg7 czresetb czreset VDD VSS sprig_scint_inv

* wire loads, with the met3 plate of Ci on MID
Cw_top top VSS 3f
Cw_bottom bottom VSS 4f
Cw_sum SUM VSS 5f
Cw_mid MID VSS 10f
Cw_vint VINT VSS 5f
Cw_p1load p1load VSS 1f
Cw_runb runb VSS 1f
Cw_nolimit nolimit VSS 1f
Cw_limitp1 limitp1 VSS 1f
Cw_ciresetb ciresetb VSS 1f
Cw_cireset cireset VSS 2f
Cw_czreset czreset VSS 2f
Cw_czresetb czresetb VSS 2f
.ends sprig_scint

.subckt sprig_scint_bottomswitch A B G GB VDD VSS
* about 3 kohm at VCM and ss_cold, so Cs settles in 2 ns
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sprig_scint_bottomswitch

.subckt sprig_scint_topswitch A B G GB VDD VSS
* about 2.5 kohm at ss_cold; nmos and pmos channel charges about cancel at VCM
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends sprig_scint_topswitch

.subckt sprig_scint_zeroswitch A B G GB VDD VSS
* sized so that its charge leaves VINT within 10 mV of MID at every corner
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sprig_scint_zeroswitch

.subckt sprig_scint_inv Y A VDD VSS
* minimum inverter
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_scint_inv

.subckt sprig_scint_nand2 Y A B VDD VSS
* stacked nmos doubled
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_n1 n1 VSS 0.1f
.ends sprig_scint_nand2

.subckt sprig_scint_nor2 Y A B VDD VSS
* stacked pmos widened
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_p1 p1 VSS 0.1f
.ends sprig_scint_nor2

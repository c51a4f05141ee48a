.subckt sprig_scint VDD VSS VIN VFB VCM SUM MID CIB VINT P1 P1B P1E P1EB P2 P2B P2E P2EB RUN LIMH LIML

* Cs, three 67 fF units with their met3 plates on the driven side
xcs1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcs2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcs3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

* Ci, fifteen units. its lower plate CIB holds VCM + u_i and is what the limit comparators sense
xci1 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci2 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci3 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci4 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci5 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci6 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci7 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci8 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci9 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci10 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci11 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci12 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci13 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci14 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xci15 SUM CIB sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64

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

* integral limit
* A cycle whose integral state was past a limit holds it and bleeds it. Ci floats on CIB while phase 2's charge
* reaches Cz alone through the bypass, and in phase 1 Cr, emptied in every phase 2, shares Ci's charge, which takes
* a sixth of the state. A trip near the limit therefore moves the regulated output by under 30 mV, where a reset to
* zero moved it by some 33 mV for each 10 mV taken.
xsa CIB MID aon aoff VDD VSS sprig_scint_topswitch
xsb SUM MID bon boff VDD VSS sprig_scint_topswitch

* Cr, three units
xcr1 bleedtop bleedbottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcr2 bleedtop bleedbottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xcr3 bleedtop bleedbottom sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xsr1 SUM bleedtop bleed bleedb VDD VSS sprig_scint_topswitch
xsr2 CIB bleedbottom bleed bleedb VDD VSS sprig_scint_topswitch
xsr3 VCM bleedtop P2 P2B VDD VSS sprig_scint_topswitch
xsr4 VCM bleedbottom P2 P2B VDD VSS sprig_scint_topswitch

* resets
xscz MID VINT czreset czresetb VDD VSS sprig_scint_zeroswitch
xsci SUM CIB runb RUN VDD VSS sprig_scint_topswitch

* trip, latched with the comparators for the cycle. the gates that drive a switch or a long net are
* stronger than minimum, because the limit and phase wiring beside them held minimum ones past a rail
* for over 1 ns at ff_hot
xg1 runb RUN VDD VSS sprig_scint_stronginv
xg2 notrip LIMH LIML VDD VSS sprig_scint_strongnor2
xg3 hold notrip VDD VSS sprig_scint_stronginv
xg4 bleed notrip P1B VDD VSS sprig_scint_nor2
xg5 bleedb bleed VDD VSS sprig_scint_bleeddriver

* break before make, so that Ci is never shorted through both switches
xg6 holdb hold VDD VSS sprig_scint_inv
xg7 holdlate holdb VDD VSS sprig_scint_inv
xg8 holdlateb holdlate VDD VSS sprig_scint_inv
xg9 aon hold holdlate VDD VSS sprig_scint_strongnor2
xg10 aoff aon VDD VSS sprig_scint_stronginv
xg11 bon holdb holdlateb VDD VSS sprig_scint_strongnor2
xg12 boff bon VDD VSS sprig_scint_stronginv

* cz reset in phase 1
xg13 czreset P1B RUN VDD VSS sprig_scint_nand2
xg14 czresetb czreset VDD VSS sprig_scint_stronginv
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
* The channel charge left on Cz at every reset sets where the regulated integral state sits in the limit window,
* and the state spreads over about 45 mV from ss_cold to ff_hot with the pump packet. 1.5 um puts ss_cold and ff_hot
* about equally far from their limits; 2 um left ff_hot a few mV inside the lower one, and minimum devices ss_cold
* 11 mV from the upper one.
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sprig_scint_zeroswitch

.subckt sprig_scint_inv Y A VDD VSS
* minimum inverter
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_scint_inv

.subckt sprig_scint_stronginv Y A VDD VSS
* twice the minimum inverter
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends sprig_scint_stronginv

.subckt sprig_scint_bleeddriver Y A VDD VSS
* three times the minimum inverter, for the two 3 um pmos gates of the bleed switches
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends sprig_scint_bleeddriver

.subckt sprig_scint_nand2 Y A B VDD VSS
* 1 um, so that the phase tracks beside czreset do not hold it past a rail
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up on the stack node while xn2 is off, so that it is not kicked past VDD. at the minimum width
* P1B's edges held it above VDD for 1 ns while RUN was low
xp3 n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sprig_scint_nand2

.subckt sprig_scint_nor2 Y A B VDD VSS
* stacked pmos widened
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pull-down on the stack node while xp2 is off, so that it is not kicked above VDD
xn3 p1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sprig_scint_nor2

.subckt sprig_scint_strongnor2 Y A B VDD VSS
* 3 um stacked pmos, which the phase kicks on the output held past VDD at 1 and 2 um
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 p1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sprig_scint_strongnor2

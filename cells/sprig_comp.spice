.subckt sprig_comp VDD VSS INP INN CLK RUN OUT

* strobe, held low while RUN is low. it waits for trackb, so the held copies are open before the
* strongarm regenerates; a strobe that overlapped the tracking let MID's kick decide the limits.
* RUN sits at the bottom of the stack, so its stack node is tied to VSS while the comparator runs.
xsg1 strobeb trackb CLK RUN VDD VSS sprig_comp_nand3
xsg2 strobe strobeb VDD VSS sprig_comp_driver

* the inputs are sampled onto held copies, opened as CLK rises and closed only once the strobe
* has fallen, so the regeneration kicks the copies and never MID, which has no driver.
xtg track CLK strobe VDD VSS sprig_comp_nor2
* minimum lvt transmission gates. the pmos halves pass a saturated VINT near VDD, which the nmos alone
* tracked too slowly after a kick, so decisions alternated during start-up.
xtgb trackb track VDD VSS sprig_comp_inv
xsp INP track heldp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn INN track heldn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspp INP trackb heldp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnp INN trackb heldn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 40 fF, three times the pair's gate. with 15 fF the pair's unequal kick on the copies flipped decisions 27 mV
* from the threshold; with 100 fF the copies' charge, returned to CIB as they track again, moved the integral state
* to -30 mV at ff_hot
xcp heldp VSS sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xcn heldn VSS sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* strongarm
* lvt pair of 2 um2 each, for an offset near 4 mV sigma
xm0 tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm1 discp heldp tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 discn heldn tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* latch long enough that its own mismatch stays small behind the pair's gain; the lvt pmos joins
* the regeneration early at 1.62 V
xm3 outn outp discp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 outp outn discn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 outn outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 outp outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum reset devices
xm7 outn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 discp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10 discn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum equalizer, one device in each half and each turned the other way, so that both outputs
* carry the same junctions. without it the rising low output lifted the high one to 2.12 V for
* 1.5 ns at ff_hot through the drawn wiring, past the edge allowance.
xm11 outp strobe outn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12 outn strobe outp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set and reset are buffered, because a latch state that loads the regenerating nodes gives the
* comparator hysteresis. RUN low holds reset.
xl1 set outn VDD VDD VSS sprig_comp_buffer
xl2 reset outp RUN VDD VSS sprig_comp_buffer
xl3 q reset qb VDD VSS sprig_comp_latch
xl4 qb set q VDD VSS sprig_comp_latch
xl5 OUT qb VDD VSS sprig_comp_outdriver
.ends sprig_comp

.subckt sprig_comp_inv Y A VDD VSS
* minimum inverter
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_comp_inv

.subckt sprig_comp_outdriver Y A VDD VSS
* three times minimum, for the 60 fF output net, which the other nets of the spine kicked past the rails
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends sprig_comp_outdriver

.subckt sprig_comp_driver Y A VDD VSS
* strobe driver for the tail and the four precharge devices
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the 1.2 um pmos slows the strobe rise, which kicks the precharged nodes above VDD
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends sprig_comp_driver

.subckt sprig_comp_nand3 Y A B C VDD VSS
* stacked nmos widened to drive the strobe inverter
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* RUN's pull-up is the only one on as CLK rises while RUN is low; at 0.64 um the clock edge held strobeb
* above VDD for 1.1 ns at ff_hot
xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-ups hold each stack node at VDD whenever its path to VSS is open, so that no node
* floats. a floating node was kicked below VSS as the devices above it turned off, and with RUN
* low the rising gates lifted n1 to 2.33 V at ff_hot when only CLK gated its pull-up.
xp4 n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the two held by RUN are 1 um, because with RUN low the clock and trackb edges lifted the stack past VDD for 1 ns
xp5 n1 C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 n2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sprig_comp_nand3

.subckt sprig_comp_nor2 Y A B VDD VSS
* stacked pmos widened; the nmos open the samplers quickly as CLK rises
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down on the stack node while xp2 is off, so that it is not kicked past a rail
xn3 p1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_comp_nor2

.subckt sprig_comp_latch Y A B VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 2 um pmos stack, so that RUN's fall does not hold the high output past VDD
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* at the minimum width the stack node stayed below VSS for 1.1 ns at ff_hot
xn3 p1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_comp_latch

.subckt sprig_comp_buffer Y A B VDD VSS
* minimum nand, a light and equal load on both latch outputs
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sprig_comp_buffer

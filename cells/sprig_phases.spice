.subckt sprig_phases VDD VSS CLK EN BIASOK CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN

* clock input
x1 CLK clkb VDD VSS sprig_phases_inv wn=1 wp=2
x2 clkb CLKI VDD VSS sprig_phases_inv wn=3 wp=6

* phase 1 while CLK is high
x10 clkb back2 set1 VDD VSS sprig_phases_nor
x11 set1 set1b VDD VSS sprig_phases_inv wn=0.84 wp=1.68
x12 set1b P1E VDD VSS sprig_phases_inv wn=2 wp=4
x13 P1E P1EB VDD VSS sprig_phases_inv wn=2 wp=4
x14 set1b late1 VDD VSS sprig_phases_delay wc=3.5
x15 late1 late1b VDD VSS sprig_phases_slow
x16 late1b P1 VDD VSS sprig_phases_inv wn=2 wp=4
x17 P1 P1B VDD VSS sprig_phases_inv wn=2 wp=4
x18 P1 hold1 VDD VSS sprig_phases_delay wc=4
x19 hold1 back1 VDD VSS sprig_phases_delay wc=3.7

* phase 2 while CLK is low
x20 CLKI back1 set2 VDD VSS sprig_phases_nor
x21 set2 set2b VDD VSS sprig_phases_inv wn=0.84 wp=1.68
x22 set2b P2E VDD VSS sprig_phases_inv wn=2 wp=4
x23 P2E P2EB VDD VSS sprig_phases_inv wn=2 wp=4
x24 set2b late2 VDD VSS sprig_phases_delay wc=3.5
x25 late2 late2b VDD VSS sprig_phases_slow
x26 late2b P2 VDD VSS sprig_phases_inv wn=2 wp=4
x27 P2 P2B VDD VSS sprig_phases_inv wn=2 wp=4
x28 P2 hold2 VDD VSS sprig_phases_delay wc=4
x29 hold2 back2 VDD VSS sprig_phases_delay wc=3.7

* EN and BIASOK synchroniser, clocked as phase 2 begins; EN low clears it at once
x30 EN clear VDD VSS sprig_phases_inv wn=0.42 wp=0.84
x31 clkb clkbb VDD VSS sprig_phases_inv wn=0.42 wp=0.84
x32 BIASOK sync1 clkb clkbb clear EN VDD VSS sprig_phases_flop
x33 sync1 sync2 clkb clkbb clear EN VDD VSS sprig_phases_flop
x34 sync2 runb VDD VSS sprig_phases_inv wn=0.84 wp=1.68
x35 runb RUN VDD VSS sprig_phases_inv wn=6 wp=12 $ holds RUN within 20 mV of VDD against the core gates that it drives

* wire loads
Cw_clkb clkb VSS 3f
Cw_set1 set1 VSS 0.5f
Cw_set1b set1b VSS 1f
Cw_late1 late1 VSS 0.5f
Cw_late1b late1b VSS 0.5f
Cw_hold1 hold1 VSS 0.5f
Cw_back1 back1 VSS 1f
Cw_set2 set2 VSS 0.5f
Cw_set2b set2b VSS 1f
Cw_late2 late2 VSS 0.5f
Cw_late2b late2b VSS 0.5f
Cw_hold2 hold2 VSS 0.5f
Cw_back2 back2 VSS 1f
Cw_clear clear VSS 1f
Cw_clkbb clkbb VSS 1f
Cw_sync1 sync1 VSS 0.5f
Cw_sync2 sync2 VSS 0.5f
Cw_runb runb VSS 0.5f
.ends sprig_phases

.subckt sprig_phases_inv A Y VDD VSS wn=1 wp=2
* widths from the instance: about 2 and 4 um drive a phase line of some 40 fF in 0.2 ns
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sprig_phases_inv

.subckt sprig_phases_nor A B Y VDD VSS
* Series pmos at the nmos width each: at four times, the channel of the inner one kicked its delay-line input
* 0.4 V below ground whenever the stack node discharged (ff_hot).
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_mid mid VSS 0.3f
.ends sprig_phases_nor

.subckt sprig_phases_flop D Q CK CKB CLEAR CLEARB VDD VSS
* master open while CK is low, slave while CK is high, so Q takes D on the rising edge of CK. CLEAR holds masterb
* and the slave high and Q low, so Q stays low after CLEAR ends until the next edge.
x1 D master CKB CK VDD VSS sprig_phases_pass
x2 master CLEARB masterb VDD VSS sprig_phases_nand
x3 masterb masterfb VDD VSS sprig_phases_inv wn=0.42 wp=0.84
x4 masterfb master CK CKB VDD VSS sprig_phases_pass
x5 masterb slave CK CKB VDD VSS sprig_phases_pass
* CLEAR on the outer pmos: it rises first, so the stack node follows Q down before the slave turns the inner one
* off. In the other order the node was left floating at VDD and both gates kicked it to 2.07 V (ff_hot).
x6 CLEAR slave Q VDD VSS sprig_phases_nor
x7 Q slavefb VDD VSS sprig_phases_inv wn=0.42 wp=0.84
x8 slavefb slave CKB CK VDD VSS sprig_phases_pass
Cw_master master VSS 0.5f
Cw_masterb masterb VSS 0.5f
Cw_masterfb masterfb VSS 0.3f
Cw_slave slave VSS 0.5f
Cw_slavefb slavefb VSS 0.3f
.ends sprig_phases_flop

.subckt sprig_phases_nand A B Y VDD VSS
* series nmos twice the inverter's width
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_mid mid VSS 0.3f
.ends sprig_phases_nand

.subckt sprig_phases_pass A B G GB VDD VSS
* minimum transmission gate
xn A G B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp A GB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sprig_phases_pass

.subckt sprig_phases_slow A Y VDD VSS
* long channels set about 0.3 ns; only where the input edge is already slow, since a fast one couples through the
* large gate onto the weak output and threw it 0.3 V past the supply (ff_hot)
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sprig_phases_slow

.subckt sprig_phases_delay A Y VDD VSS wc=4
* a minimum inverter into a MIM load of 27 to 34 fF sets about 0.3 ns; the load holds the output within the rails
* against its input's edge and the gates that it drives
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc Y VSS sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
.ends sprig_phases_delay

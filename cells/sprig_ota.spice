.subckt sprig_ota VDD VSS INP INN OUT IBIAS

* bias
* four 2 um fingers take the 10 uA of IBIAS; every pmos mirror uses the same finger
xpb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* one finger, about 3 uA into the tail reference
xpb2 vbn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2 um finger, the unit of the tail
xnb vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one finger for the nmos cascode bias
xpb3 vbnc IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode puts the nmos cascode gate about 0.1 V above the mirror's need
xncb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one tail finger sinks the pmos cascode bias
xnb2 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode keeps the top sources 0.1 V out of triode at ss_cold
xpcb vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* nine fingers, about 23 uA
xnt tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* lvt in weak inversion for gm at 11 uA, 8 um2 each for matching
xn1 fold1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn2 fold2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* folded cascode
* ten fingers, about 25 uA: half the tail and 13 uA for the cascode branch
xp1 fold1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xp2 fold2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* short cascode keeps the folding-node pole above 1 GHz
xpc1 mirror vbpc fold1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc2 OUT vbpc fold2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode of the wide-swing mirror, 0.3 um for output resistance
xnc1 mirror vbnc sink1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 OUT vbnc sink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror, 4 um2 each for matching; its pole near 500 MHz is half of a doublet
xnm1 sink1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2 sink2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sprig_ota

.subckt sprig_pump VDDP VSS PH1 PH2 VOUT

* phase 1 plate driver
xmph1p ph1_bar PH1 VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 15 ff on the clock gate, 0.3 ns into the output gates
xmph1n ph1_bar PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges matched to the pmos
xmplate1p plate1 ph1_bar VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ plates rise in about 1 ns, which holds the diodes' peak current and the top node down
xmplate1n plate1 ph1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falling edge matched to the rise
Cw_ph1_bar ph1_bar VSS 5f

* phase 2 plate driver
xmph2p ph2_bar PH2 VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xmph2n ph2_bar PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xmplate2p plate2 ph2_bar VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ as phase 1
xmplate2n plate2 ph2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
Cw_ph2_bar ph2_bar VSS 5f

* plate routes with the bottom plates of five stages each
Cw_plate1 plate1 VSS 150f
Cw_plate2 plate2 VSS 150f

* diode chain
xd0 VDDP n1 VSS sprig_pump_diode
xd1 n1 n2 VSS sprig_pump_diode
xd2 n2 n3 VSS sprig_pump_diode
xd3 n3 n4 VSS sprig_pump_diode
xd4 n4 n5 VSS sprig_pump_diode
xd5 n5 n6 VSS sprig_pump_diode
xd6 n6 n7 VSS sprig_pump_diode
xd7 n7 n8 VSS sprig_pump_diode
xd8 n8 n9 VSS sprig_pump_diode
xd9 n9 n10 VSS sprig_pump_wide
xd10 n10 VOUT VSS sprig_pump_wide

* stages 1 to 3, one unit each
xc1 n1 plate2 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75 $ 1.05 pf, top of the 1.01 to 1.05 pf window for the ss_cold current
xc2 n2 plate1 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75 $ 1.05 pf
xc3 n3 plate2 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75 $ 1.05 pf, at most 4.2 v at 9.5 v out
Cw_n1 n1 VSS 8f
Cw_n2 n2 VSS 8f
Cw_n3 n3 VSS 8f

* stages 4 to 9, two units in series
* Each midpoint is held through a pseudo-resistor at a pump node of its own phase near its share of the stack
* voltage. The pair's time constant is far longer than any run, so a change of output divides equally among the
* units and the tap sets only where the split starts. Without it leakage walks the midpoint until one unit passes 5.0 V.
xc4a m4 plate1 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf, 1.05 pf in series, a single unit would see 4.9 v at 9.5 v out
xc4b n4 m4 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr4 m4 n2 VSS sprig_pump_pseudo
xc5a m5 plate2 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xc5b n5 m5 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr5 m5 n3 VSS sprig_pump_pseudo
xc6a m6 plate1 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xc6b n6 m6 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr6 m6 n2 VSS sprig_pump_pseudo
xc7a m7 plate2 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xc7b n7 m7 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr7 m7 n3 VSS sprig_pump_pseudo
xc8a m8 plate1 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xc8b n8 m8 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr8 m8 n2 VSS sprig_pump_pseudo
xc9a m9 plate2 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xc9b n9 m9 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 $ 2.1 pf
xr9 m9 n5 VSS sprig_pump_pseudo

* stage 10, three units in series
* Two units tapped to n4 split 70/30 at a settled 5 V, and 5.5 V reached the lower one at 9.5 V out (ff_hot), since
* no same-phase node sits at half of this stack at every output. The taps n2 and n6 sit near a third and two thirds.
xc10a m10a plate1 sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5 $ 3.15 pf, three in series make 1.05 pf
xc10b m10b m10a sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5 $ 3.15 pf
xc10c n10 m10b sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5 $ 3.15 pf
xr10a m10a n2 VSS sprig_pump_pseudo
xr10b m10b n6 VSS sprig_pump_pseudo
Cw_n4 n4 VSS 8f
Cw_n5 n5 VSS 8f
Cw_n6 n6 VSS 8f
Cw_n7 n7 VSS 8f
Cw_n8 n8 VSS 8f
Cw_n9 n9 VSS 8f
Cw_n10 n10 VSS 8f

* midpoints carry the upper unit's bottom plate, metal3 over substrate
Cw_m4 m4 VSS 25f
Cw_m5 m5 VSS 25f
Cw_m6 m6 VSS 25f
Cw_m7 m7 VSS 25f
Cw_m8 m8 VSS 25f
Cw_m9 m9 VSS 25f
Cw_m10a m10a VSS 37f
Cw_m10b m10b VSS 37f
.ends sprig_pump

* diode-connected pmos in its own well, the well switched to the higher terminal
.subckt sprig_pump_diode ANODE CATHODE VSS
xmdiode CATHODE CATHODE ANODE well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 19.7 ua into 9 v at ss_cold against 18
xmanode well CATHODE ANODE well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the well is about 20 ff
xmcathode well ANODE CATHODE well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as xmanode
* the 8 um by 7 um well's junction to the substrate, about 8 fF at a few volts, as a fixed estimate: the kit's junction
* diode model stalled the time step at low supply during start-up
Cw_well well VSS 10f
.ends sprig_pump_diode

* the last two diodes, four times wider, so that the top node stays near VOUT plus one threshold
.subckt sprig_pump_wide ANODE CATHODE VSS
xmdiode CATHODE CATHODE ANODE well sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=4.2 as=6.1 pd=30.3 ps=45.5 $ 1.3 v peak drop at 9 v and ss_cold
xmanode well CATHODE ANODE well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as in sprig_pump_diode
xmcathode well ANODE CATHODE well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as xmanode
* the 13 um by 10 um well's junction, as in sprig_pump_diode
Cw_well well VSS 17f
.ends sprig_pump_wide

* back-to-back diode pair, at most the off current of one device whatever the voltage
.subckt sprig_pump_pseudo A B VSS
xma gate gate A gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow for a small off current
xmb gate gate B gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xma
* one well on the common gate, so that no junction conducts more than the off current; its junction is a fixed
* estimate as in sprig_pump_diode
Cw_gate gate VSS 5f
.ends sprig_pump_pseudo

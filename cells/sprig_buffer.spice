.subckt sprig_buffer VDDIO VSS INP OUT IBIAS
xamp VDDIO VSS INP OUT OUT IBIAS sprig_buffer_amp
.ends sprig_buffer

* the amplifier with its inverting input brought out, so that a bench can open the loop
.subckt sprig_buffer_amp VDDIO VSS INP INN OUT IBIAS

* bias diode, 5 uA
xmb IBIAS IBIAS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 3x the diode
xmt tail IBIAS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* input pair, wide for gm near weak inversion
xm1 x INP tail VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2 dia INN tail VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror load, diode on the feedback side so that x inverts INP
* 4 um gives m6 a low overdrive to copy, and the mirror pole stays far above the crossover
xm3 dia dia VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 x dia VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 40 uA from 8x the bias diode, so that the buffer stays under 100 uA when IBBUF runs high with res low
* m6 has 5.3x the mirror's width at 5.3x its current, so that x sits at the diode voltage
xm6 OUT x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21.33 l=1 nf=2 ad=3.093 as=6.186 pd=21.91 ps=43.83
xm7 OUT IBIAS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* miller compensation, 0.25 pF for a crossover near 48 MHz
xcc ccm OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 3.3 kohm, near 1/gm of m6, keeps the zero out of the right half plane
xrz x ccm VSS sky130_fd_pr__res_high_po w=1 l=9

* wiring
Cw_tail tail VSS 4f
Cw_x x VSS 4f
Cw_dia dia VSS 2f
Cw_ccm ccm VSS 2f
.ends sprig_buffer_amp

.subckt sprig_bias VDD VDDIO VSS EN BIASOK VCM VLIMH VLIML IBOTA IBBUF

* enable inverter, minimum size
xenb_n enr EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_p enr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slow enables for the off switches
* A switch that lets go of a rail-held node in a fraction of a nanosecond leaves its channel charge there. At 1.98 V
* that held vbp and vbn 2 mV and ok 0.8 mV past the rails for 40 to 60 ns as EN rose, so the switches on vbp, vbn
* and ok open through filters of about 130 ns (500 kohm, 0.2 pF) and their charge drains to the rail.
xrenb enr enb VSS sky130_fd_pr__res_high_po w=0.35 l=466
xcenb enb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrens EN ens VSS sky130_fd_pr__res_high_po w=0.35 l=466
xcens ens VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* beta multiplier
* 5 uA a branch, pmos lvt so that vsg stays near 0.85 V at ss_cold on 1.62 V
xmp1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* diode and the 4x device, long l for mirror accuracy
xmn1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vbp vbn src VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 17.5 kohm sets 5 uA a branch
xrs src VSS VSS sky130_fd_pr__res_high_po w=1 l=53

* start-up
* about 0.7 uA pull-up, the only static start-up current, from one device of the longest length in the model bins.
* Its gate is held at VSS and a minimum switch enables it: switched at its own gate, the 57 fF channel put its charge
* on su and drove it to -0.53 V as EN rose, 2.5 V across xms3 at ff_hot.
xms1 x VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw su enr x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.1 pF makes su ramp over about 0.15 us, so the mirrors' channels form slowly and kick no node past a rail
xcsu su VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* far stronger than the pull-up once vbn is up
xms2 su vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injects from the pmos diode into the nmos diode while su is high
xms3 vbp su vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state, minimum switches
* su is let go at once and vbp and vbn through the filters, so the injection starts against the held diodes
xoff1 vbp ens VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 su enr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ota bias, 2x the diode under a 5 V cascode
* The ota's diode leaves IBOTA at VDD while the bias is off, and the mirror's forming channel pushed it 20 to 40 mV
* past VDD at start-up. The cascode keeps the 1.8 V mirror off IBOTA, and 3 % extra width makes up for its lower
* drain voltage.
xmota otac vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8.25 l=2 ad=2.39 as=2.39 pd=17.08 ps=17.08
xmotc IBOTA VDD otac VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 fF on each cascode node takes the charge of the mirror's forming channel, which lifted casc to 2.14 V
xcotac otac VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* buffer bias, 1.1x the diode under a 5 V cascode; the extra width makes up for the diode sitting at a lower drain voltage
* the cascode gate at VDD keeps the 1.8 V mirror below 1.3 V and cuts it off while VDD is down
xmbuf casc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmcas IBBUF VDD casc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccasc casc VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ready timer
* 0.5 uA copy into 0.5 pF crosses the schmitt threshold about 1 us after the current settles
xmok ok vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcok ok VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xokr ok enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* schmitt trigger, minimum devices on a slow ramp
xst1 sn1 ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2 okb ok sn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst3 VDD okb sn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst4 sp1 ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst5 okb ok sp1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst6 VSS okb sp1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter, minimum size
xout_n BIASOK okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p BIASOK okb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* common-mode ladder
* 480 kohm, 3.75 uA at 1.8 V, equal segments above and below VCM
xlad1 VDD la1 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad2 la1 la2 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad3 la2 la3 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad4 la3 VLIMH VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
* 13.3 kohm, 50 mV at 1.8 V; the middle node is the driven VCM, so the limits sit exactly 50 mV from it
xlad5 VLIMH VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.41
xlad6 VCM VLIML VSS sky130_fd_pr__res_high_po w=0.35 l=12.41
xlad7 VLIML lb3 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad8 lb3 lb2 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad9 lb2 lb1 VSS sky130_fd_pr__res_high_po w=0.35 l=55.9
xlad10 lb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55.9

* vcm reference, the same 240 kohm halves as the ladder so that it sits at VDD/2
xref1 VDD ra1 VSS sky130_fd_pr__res_high_po w=0.35 l=118
xref2 ra1 vcmref VSS sky130_fd_pr__res_high_po w=0.35 l=118
xref3 vcmref rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=118
xref4 rb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=118
xcref vcmref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* vcm driver
* The Cs top plates return to VCM in every phase 1, so a large error moves about 150 fC a cycle into it (3 uA at
* 20 MHz). A bare ladder tap moved 0.2 to 0.3 V, and a single-stage follower still 39 mV, so two stages drive it.
* 5 uA tail, the diode's width
xvt vtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair of 8 um2 each, about 2 mV of offset sigma, with headroom at 1.62 V
xv1 vmir VCM vtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv2 vfirst vcmref vtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv3 vmir vmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv4 vfirst vmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage sinks the charge balance's current; its 10 uA source copies two beta-multiplier branches
xv5 VCM vfirst VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv6 VCM vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* miller capacitor of 1 pF and its nulling resistor, about 60 degrees with the 1 pF on VCM
xvc vzero VCM sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xvr vfirst vzero VSS sky130_fd_pr__res_high_po w=0.35 l=6

* 1 pF each against comparator kickback and the Cs top plate
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvlimh VLIMH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvliml VLIML VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wiring
Cw_enr enr VSS 1f
Cw_enb enb VSS 3f
Cw_ens ens VSS 1f
Cw_vbp vbp VSS 5f
Cw_vbn vbn VSS 6f
Cw_src src VSS 2f
Cw_x x VSS 0.5f
Cw_su su VSS 1f
Cw_otac otac VSS 1f
Cw_casc casc VSS 1f
Cw_ok ok VSS 2f
Cw_sn1 sn1 VSS 0.5f
Cw_sp1 sp1 VSS 0.5f
Cw_okb okb VSS 1f
Cw_la1 la1 VSS 1f
Cw_la2 la2 VSS 1f
Cw_la3 la3 VSS 1f
Cw_lb1 lb1 VSS 1f
Cw_lb2 lb2 VSS 1f
Cw_lb3 lb3 VSS 1f
Cw_vcmref vcmref VSS 1f
Cw_ra1 ra1 VSS 1f
Cw_rb1 rb1 VSS 1f
Cw_vtail vtail VSS 1f
Cw_vmir vmir VSS 1f
Cw_vfirst vfirst VSS 1f
Cw_vzero vzero VSS 1f
.ends sprig_bias

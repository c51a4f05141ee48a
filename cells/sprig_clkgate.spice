.subckt sprig_clkgate VDD VDDIO VSS CLKI PEN PH1 PH2

* enable latch and gate
* The latch is open while CLKI is high and holds PEN from its falling edge, and the nor keeps the gated clock
* low while CLKI is high, so that a change of PEN in the high half cannot reach PH1. Its devices are drawn here with
* their junctions, since a kit latch without junction areas let an inner node swing to -2.3 V in simulation.
* The nor's pull-up stack is driven at both ends: enable_bar's own inverter drives its middle node, and the CLKI
* device sits next to the output. With the CLKI device on top, each rising CLKI edge while disabled left the floating
* middle node up to 0.18 V above VDD for about 2 ns (ff_hot), and the enable_bar device's channel pulled enable_bar
* 20 to 30 mV under VSS at each edge while enabled.
xmclkb_n clkb CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two pass gates
xmclkb_p clkb CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmclkb_n
xmin_n PEN CLKI held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pass gate, open while CLKI is high
xmin_p PEN clkb held VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmin_n
xmeb_n enable_bar held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch inverter
xmeb_p enable_bar held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmeb_n
xmen_n enable enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback inverter
xmen_p enable enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmen_n
xmfb_n enable clkb held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback pass gate, closed while CLKI is low
xmfb_p enable CLKI held VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmfb_n
xmg_na gated CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ nor of CLKI and enable_bar, drives the level shifter
xmg_nb gated enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds gated against the CLKI edges while disabled
xmg_pb gated_mid enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static gate, so the width costs no kick
xmg_nc gated_mid enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gated_mid only follows enable
xmg_pa gated CLKI gated_mid VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrower than xmg_pb, less CLKI coupling
xmgb_n gated_bar gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ complement for the other side of the shifter
xmgb_p gated_bar gated VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmgb_n
Cw_clkb clkb VSS 1f
Cw_held held VSS 1f
Cw_gated_mid gated_mid VSS 0.5f
Cw_enable enable VSS 1f
Cw_enable_bar enable_bar VSS 2f
Cw_gated gated VSS 3f
Cw_gated_bar gated_bar VSS 3f

* level shifter
xmshift_n1 shift_bar gated VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ overpowers the cross pmos with 1.62 v of gate drive at ss_cold
xmshift_n2 shift gated_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmshift_n1
xmshift_p1 shift_bar shift VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak enough to flip, 0.8 ns rise at ss_cold
xmshift_p2 shift shift_bar VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmshift_p1
Cw_shift VSS shift 3f
Cw_shift_bar VSS shift_bar 3f

* phase 1: nor of shift_bar and phase 2, two inverters
xmnor1_pa nor1_mid ph2_late VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the width
xmnor1_pb nor1 shift_bar nor1_mid VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmnor1_pa
xmnor1_na nor1 shift_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the level shifter
xmnor1_nb nor1 ph2_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmnor1_na
xmph1_ip ph1_bar nor1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fanout of three into the output stage
xmph1_in ph1_bar nor1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as xmph1_ip
xmph1_op PH1 ph1_bar VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump driver input and 200 um of route in 0.3 ns
xmph1_on PH1 ph1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmph1_op
Cw_nor1_mid nor1_mid VSS 0.5f
Cw_nor1 nor1 VSS 2f
Cw_ph1_bar ph1_bar VSS 2f

* phase 2: nor of shift and phase 1, two inverters
xmnor2_pa nor2_mid ph1_late VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xmnor2_pb nor2 shift nor2_mid VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xmnor2_na nor2 shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as phase 1
xmnor2_nb nor2 ph1_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as phase 1
xmph2_ip ph2_bar nor2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as phase 1
xmph2_in ph2_bar nor2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as phase 1
xmph2_op PH2 ph2_bar VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xmph2_on PH2 ph2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
Cw_nor2_mid nor2_mid VSS 0.5f
Cw_nor2 nor2 VSS 2f
Cw_ph2_bar ph2_bar VSS 2f

* dead time
* Each nor waits for the other phase's output after a slow inverter pair, which sets the dead time.
xmph1_d1p ph1_early PH1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, 1.4 to 2.5 ns of dead time
xmph1_d1n ph1_early PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmph1_d1p
xmph1_d2p ph1_late ph1_early VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmph1_d1p
xmph1_d2n ph1_late ph1_early VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmph1_d1p
xmph2_d1p ph2_early PH2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as phase 1
xmph2_d1n ph2_early PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as phase 1
xmph2_d2p ph2_late ph2_early VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as phase 1
xmph2_d2n ph2_late ph2_early VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as phase 1
Cw_ph1_early ph1_early VSS 2f
Cw_ph1_late ph1_late VSS 3f
Cw_ph2_early ph2_early VSS 2f
Cw_ph2_late ph2_late VSS 3f
.ends sprig_clkgate

clock gate with level shifter and non-overlapping pump phases
.param vdd=1.8 vddio=3.3
.include ../cells/sprig_clkgate.spice

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vddp vddp 0 {vddio}

* clki at 20 MHz, high at the start so that the latch begins transparent
* pen changes 6 ns after the rising edge, as the comparator latch does
vclki clki_source 0 PULSE({vdd} 0 25n 1n 1n 24n 50n)
rclki clki_source clki 50
vpen pen_source 0 PWL(0 0 56n 0 57n {vdd} 156n {vdd} 157n 0 206n 0 207n {vdd} 256n {vdd} 257n 0
+ 356n 0 357n {vdd} 506n {vdd} 507n 0 556n 0 557n {vdd})
rpen pen_source pen 50

xgate vdd vddio 0 clki pen ph1 ph2 sprig_clkgate

* The operating point can settle with a driven output held at ground, so the idle state is given.
.ic v(ph1)=0 v(ph2)={vddio}

* load: the first two driver stages of each pump phase, plates as lumped capacitance
xload1p ph1_bar ph1 vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1n ph1_bar ph1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate1p plate1 ph1_bar vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xplate1n plate1 ph1_bar 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
cplate1 plate1 0 5.5p
xload2p ph2_bar ph2 vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2n ph2_bar ph2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate2p plate2 ph2_bar vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xplate2n plate2 ph2_bar 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
cplate2 plate2 0 5.5p
* route from the gate to the pump
cwire1 ph1 0 20f
cwire2 ph2 0 20f

.save v(vdd) v(vddio) v(clki) v(pen) v(ph1) v(ph2) i(vdd) i(vddio)
.tran 50p 650n

.control
run
let half_vdd = v(vdd)[0] / 2
let half_vddio = v(vddio)[0] / 2
meas tran delay_a trig v(clki) val=$&half_vdd fall=2 targ v(ph1) val=$&half_vddio rise=1
meas tran delay_b trig v(clki) val=$&half_vdd fall=8 targ v(ph1) val=$&half_vddio rise=4
meas tran dead_rise trig v(ph2) val=$&half_vddio fall=1 targ v(ph1) val=$&half_vddio rise=1
meas tran dead_fall trig v(ph1) val=$&half_vddio fall=1 targ v(ph2) val=$&half_vddio rise=1
meas tran ivdd avg i(vdd) from=100n to=600n
meas tran ivddio avg i(vddio) from=100n to=600n

* pen rises at 206 ns and falls at 256 ns and 506 ns, each inside a high half of clki
meas tran ph1_rise_glitch max v(ph1) from=203n to=225n
meas tran ph1_fall_glitch max v(ph1) from=260n to=275n
meas tran ph2_fall_glitch min v(ph2) from=512n to=525n

let delay_ns = 1e9 * (delay_a + delay_b + abs(delay_a - delay_b)) / 2
let overlap_ns = 1e9 * (dead_rise + dead_fall - abs(dead_rise - dead_fall)) / 2
let ivdd_ua = -1e6 * ivdd
let ivddio_ua = -1e6 * ivddio
let ph2_dip = v(vddio)[0] - ph2_fall_glitch
let ph1_bump = (ph1_rise_glitch + ph1_fall_glitch + abs(ph1_rise_glitch - ph1_fall_glitch)) / 2
let glitch_v = (ph1_bump + ph2_dip + abs(ph1_bump - ph2_dip)) / 2
print delay_ns overlap_ns ivdd_ua ivddio_ua glitch_v
.endc
.end

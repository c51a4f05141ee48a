dickson pump with its plate drivers, held at 9 v and single packet at 8 v
.param vdd=1.8 vddio=3.3

* regulation staircase one cycle after the last packet (phase 1 low, phase 2 high)
* Odd nodes rise by one stage step each, and an even node sits one diode step below the odd node under it. The
* midpoints take their taps' levels in the operating point.
.func stage_step(vout) {(vout - 1.33*vddio + 2.20) / 10}
.func node_odd(k, vout) {vddio - 0.04 - 0.08*(vddio - 3.3) + k*stage_step(vout)}
.func node_even(k, vout) {node_odd(k - 1, vout) - 0.93 + 0.5*(vddio - 3.3)}

vddp_held vddp_held 0 {vddio}
vddp_packet vddp_packet 0 {vddio}
vddio vddio 0 {vddio}
vdd vdd 0 {vdd}

* the clock gate makes both pumps' clocks: CLKI from 50 Ohm with 1 ns edges, low half from 25 ns
vclki clki_source 0 pulse({vdd} 0 24.5n 1n 1n 24n 50n)
rclki clki_source clki 50
vpen_held pen_held 0 {vdd}
* one packet in the third cycle: PEN high while CLKI is high before the third falling edge
vpen_packet pen_packet_source 0 pwl(0 0 105n 0 106n {vdd} 130n {vdd} 131n 0)
rpen_packet pen_packet_source pen_packet 1k
xgate_held vdd vddio 0 clki pen_held ph1_held ph2_held sprig_clkgate
xgate_packet vdd vddio 0 clki pen_packet ph1_packet ph2_packet sprig_clkgate
.ic v(ph1_held)=0 v(ph2_held)={vddio} v(ph1_packet)=0 v(ph2_packet)={vddio}

* pumping every cycle into 9 V
xheld vddp_held 0 ph1_held ph2_held out_held sprig_pump
rheld out_held hold 10
vhold hold 0 9
.ic v(xheld.n1)={node_odd(1, 9)} v(xheld.n2)={node_even(2, 9)} v(xheld.n3)={node_odd(3, 9)}
+ v(xheld.n4)={node_even(4, 9)} v(xheld.n5)={node_odd(5, 9)} v(xheld.n6)={node_even(6, 9)}
+ v(xheld.n7)={node_odd(7, 9)} v(xheld.n8)={node_even(8, 9)} v(xheld.n9)={node_odd(9, 9)}
+ v(xheld.n10)={node_even(10, 9)}

* idle, then one packet on the wordline load from 8 V
* The output starts 64 mV high, which the load takes off before the packet.
xpacket vddp_packet 0 ph1_packet ph2_packet out_packet sprig_pump
cload out_packet 0 20p
iload out_packet 0 10u
.ic v(out_packet)=8.064
+ v(xpacket.n1)={node_odd(1, 8)} v(xpacket.n2)={node_even(2, 8)} v(xpacket.n3)={node_odd(3, 8)}
+ v(xpacket.n4)={node_even(4, 8)} v(xpacket.n5)={node_odd(5, 8)} v(xpacket.n6)={node_even(6, 8)}
+ v(xpacket.n7)={node_odd(7, 8)} v(xpacket.n8)={node_even(8, 8)} v(xpacket.n9)={node_odd(9, 8)}
+ v(xpacket.n10)={node_even(10, 8)}

.save v(out_packet) i(vhold) i(vddp_held) v(xheld.n10) v(xpacket.n10)
.tran 0.1n 1.2u

.control
run
meas tran i9 avg i(vhold) from=0.4u to=1.2u
meas tran ivddp avg i(vddp_held) from=0.4u to=1.2u
meas tran before find v(out_packet) at=127.5n
meas tran after find v(out_packet) at=154n
let i9_ua = 1e6 * i9
let ivddp_ua = -1e6 * ivddp
let packet8_mv = 1e3 * (after - before)
meas tran top9_v max v(xheld.n10) from=0.4u to=1.2u
meas tran top8_v max v(xpacket.n10) from=100n to=200n
print i9_ua ivddp_ua packet8_mv top9_v top8_v
.endc
.end

* regulation staircase at the trimmed set point, one cycle after the last PH1 pulse; the midpoints follow their taps
* in the operating point
.param vtarget={10*vin0/(1 + 0.004*(code - 8))}
.func stage_step(vout) {(vout - 1.33*vddio + 2.20) / 10}
.func node_odd(k, vout) {vddio - 0.04 - 0.08*(vddio - 3.3) + k*stage_step(vout)}
.func node_even(k, vout) {node_odd(k - 1, vout) - 0.93 + 0.5*(vddio - 3.3)}
.ic v(vout)={vtarget}
.ic v(xtop.xpump.n1)={node_odd(1, vtarget)} v(xtop.xpump.n2)={node_even(2, vtarget)}
.ic v(xtop.xpump.n3)={node_odd(3, vtarget)} v(xtop.xpump.n4)={node_even(4, vtarget)}
.ic v(xtop.xpump.n5)={node_odd(5, vtarget)} v(xtop.xpump.n6)={node_even(6, vtarget)}
.ic v(xtop.xpump.n7)={node_odd(7, vtarget)} v(xtop.xpump.n8)={node_even(8, vtarget)}
.ic v(xtop.xpump.n9)={node_odd(9, vtarget)} v(xtop.xpump.n10)={node_even(10, vtarget)}

* the pump clocks idle, as the clock gate's level shifter has two operating points
.ic v(xtop.ph1)=0 v(xtop.ph2)={vddio}

* the integral state across Ci that regulation holds (+19, -5 and -28 mV at ss_cold, tt and ff_hot, 7 V), which
* follows the pump packet of the corner; the fit is in VDD, which tells the three corners apart
.param uint0={-0.004 - 0.13*(vdd - 1.8)}
.ic v(xtop.xcore.sum)={vdd/2} v(xtop.xcore.mid)={vdd/2 + uint0} v(xtop.xcore.cib)={vdd/2 + uint0}
.ic v(xtop.xcore.vint)={vdd/2 + uint0}

* The comparators' outputs start low, which still leaves the latches inside free to pick either state in the
* operating point. A limit latch that starts high holds Ci through the first cycle, which the trip count skips.
.ic v(pen)=0 v(xtop.xcore.limh)=0 v(xtop.xcore.liml)=0

* RUN already high, and the clock gate's latch holding PEN low
.ic v(xtop.xphases.sync1)={vdd} v(xtop.xphases.sync2)={vdd} v(xtop.xgate.held)=0

* the synchroniser's master latches are bistable in the operating point, and a wrong pick clears RUN at the start
* and throws a 2.4 V glitch across the EN inverter
.ic v(xtop.xphases.x32.master)={vdd} v(xtop.xphases.x32.masterb)=0
.ic v(xtop.xphases.x33.master)={vdd} v(xtop.xphases.x33.masterb)=0

* the operating point of a running bias, which the start-up circuit alone does not make unique
.nodeset v(xtop.xbias.enb)=0 v(xtop.xbias.su)=0 v(xtop.xbias.ok)={vdd} v(xtop.xbias.okb)=0 v(xtop.biasok)={vdd}
.nodeset v(xtop.xbias.vbn)=0.6 v(xtop.xbias.vbp)={vdd-0.75} v(xtop.vcm)={vdd/2}

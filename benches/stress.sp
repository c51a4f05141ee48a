device voltages through a full-scale step from a settled 5 V and an EN restart at the new output
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.5 vin1=0.9

* events sized for ss_cold, the slowest slew: the output settles at 9 V about 9.9 us after the step and is back about
* 6.8 us after EN falls, and each wait grows by about 1 us at VIN = 0.92 V. The run ends 40 ns into a clock period,
* between its edges, since an excursion that the end cuts off counts in full.
.param tstep=0.1u enlow={10.4u + 50u*(vin1 - 0.9)} tstop={enlow + 7.34u + 50u*(vin1 - 0.9)}
vvin vinsrc 0 pwl(0 {vin0} {tstep} {vin0} {tstep+1n} {vin1})
ven ensrc 0 pwl(0 {vdd} {enlow} {vdd} {enlow+1n} 0 {enlow+1.5u} 0 {enlow+1.5u+1n} {vdd})
ren ensrc en 1k
.include regulated.inc

* The synchroniser's master latches are bistable in the operating point, and a wrong pick clears RUN at the start
* and throws a 2.4 V glitch across the EN inverter.
.ic v(xtop.xphases.x32.master)={vdd} v(xtop.xphases.x32.masterb)=0
.ic v(xtop.xphases.x33.master)={vdd} v(xtop.xphases.x33.masterb)=0

* every node that a rated device reads, from `python3 -m sprig.stress saves`
.save v(clk) v(en) v(pen) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd) v(vddio) v(vddp) v(vin) v(vout) v(xtop.biasok)
.save v(xtop.clki) v(xtop.ibbuf) v(xtop.ibota) v(xtop.p1) v(xtop.p1b) v(xtop.p1e) v(xtop.p1eb) v(xtop.p2)
.save v(xtop.p2b) v(xtop.p2e) v(xtop.p2eb) v(xtop.ph1) v(xtop.ph2) v(xtop.run) v(xtop.vcm) v(xtop.vfb) v(xtop.vlimh)
.save v(xtop.vliml) v(xtop.vtap) v(xtop.xbias.casc) v(xtop.xbias.enb) v(xtop.xbias.ok) v(xtop.xbias.okb)
.save v(xtop.xbias.sn1) v(xtop.xbias.sp1) v(xtop.xbias.src) v(xtop.xbias.su) v(xtop.xbias.vbn) v(xtop.xbias.vbp)
.save v(xtop.xbias.vcmref) v(xtop.xbias.vfirst) v(xtop.xbias.vmir) v(xtop.xbias.vtail) v(xtop.xbias.vzero)
.save v(xtop.xbuffer.xamp.ccm) v(xtop.xbuffer.xamp.dia) v(xtop.xbuffer.xamp.tail) v(xtop.xbuffer.xamp.x)
.save v(xtop.xcore.cib) v(xtop.xcore.limh) v(xtop.xcore.liml) v(xtop.xcore.mid) v(xtop.xcore.sum) v(xtop.xcore.vint)
.save v(xtop.xcore.xdecide.discn) v(xtop.xcore.xdecide.discp) v(xtop.xcore.xdecide.heldn)
.save v(xtop.xcore.xdecide.heldp) v(xtop.xcore.xdecide.outn) v(xtop.xcore.xdecide.outp) v(xtop.xcore.xdecide.q)
.save v(xtop.xcore.xdecide.qb) v(xtop.xcore.xdecide.reset) v(xtop.xcore.xdecide.set) v(xtop.xcore.xdecide.strobe)
.save v(xtop.xcore.xdecide.strobeb) v(xtop.xcore.xdecide.tail) v(xtop.xcore.xdecide.track)
.save v(xtop.xcore.xdecide.trackb) v(xtop.xcore.xdecide.xl1.n1) v(xtop.xcore.xdecide.xl2.n1)
.save v(xtop.xcore.xdecide.xl3.p1) v(xtop.xcore.xdecide.xl4.p1) v(xtop.xcore.xdecide.xsg1.n1)
.save v(xtop.xcore.xdecide.xsg1.n2) v(xtop.xcore.xdecide.xtg.p1) v(xtop.xcore.xhigh.discn) v(xtop.xcore.xhigh.discp)
.save v(xtop.xcore.xhigh.heldn) v(xtop.xcore.xhigh.heldp) v(xtop.xcore.xhigh.outn) v(xtop.xcore.xhigh.outp)
.save v(xtop.xcore.xhigh.q) v(xtop.xcore.xhigh.qb) v(xtop.xcore.xhigh.reset) v(xtop.xcore.xhigh.set)
.save v(xtop.xcore.xhigh.strobe) v(xtop.xcore.xhigh.strobeb) v(xtop.xcore.xhigh.tail) v(xtop.xcore.xhigh.track)
.save v(xtop.xcore.xhigh.trackb) v(xtop.xcore.xhigh.xl1.n1) v(xtop.xcore.xhigh.xl2.n1) v(xtop.xcore.xhigh.xl3.p1)
.save v(xtop.xcore.xhigh.xl4.p1) v(xtop.xcore.xhigh.xsg1.n1) v(xtop.xcore.xhigh.xsg1.n2) v(xtop.xcore.xhigh.xtg.p1)
.save v(xtop.xcore.xlow.discn) v(xtop.xcore.xlow.discp) v(xtop.xcore.xlow.heldn) v(xtop.xcore.xlow.heldp)
.save v(xtop.xcore.xlow.outn) v(xtop.xcore.xlow.outp) v(xtop.xcore.xlow.q) v(xtop.xcore.xlow.qb)
.save v(xtop.xcore.xlow.reset) v(xtop.xcore.xlow.set) v(xtop.xcore.xlow.strobe) v(xtop.xcore.xlow.strobeb)
.save v(xtop.xcore.xlow.tail) v(xtop.xcore.xlow.track) v(xtop.xcore.xlow.trackb) v(xtop.xcore.xlow.xl1.n1)
.save v(xtop.xcore.xlow.xl2.n1) v(xtop.xcore.xlow.xl3.p1) v(xtop.xcore.xlow.xl4.p1) v(xtop.xcore.xlow.xsg1.n1)
.save v(xtop.xcore.xlow.xsg1.n2) v(xtop.xcore.xlow.xtg.p1) v(xtop.xcore.xota.fold1) v(xtop.xcore.xota.fold2)
.save v(xtop.xcore.xota.mirror) v(xtop.xcore.xota.sink1) v(xtop.xcore.xota.sink2) v(xtop.xcore.xota.tail)
.save v(xtop.xcore.xota.vbn) v(xtop.xcore.xota.vbnc) v(xtop.xcore.xota.vbpc) v(xtop.xcore.xscint.aoff)
.save v(xtop.xcore.xscint.aon) v(xtop.xcore.xscint.bleed) v(xtop.xcore.xscint.bleedb)
.save v(xtop.xcore.xscint.bleedbottom) v(xtop.xcore.xscint.bleedtop) v(xtop.xcore.xscint.boff)
.save v(xtop.xcore.xscint.bon) v(xtop.xcore.xscint.bottom) v(xtop.xcore.xscint.czreset)
.save v(xtop.xcore.xscint.czresetb) v(xtop.xcore.xscint.hold) v(xtop.xcore.xscint.holdb)
.save v(xtop.xcore.xscint.holdlate) v(xtop.xcore.xscint.holdlateb) v(xtop.xcore.xscint.notrip)
.save v(xtop.xcore.xscint.p1load) v(xtop.xcore.xscint.runb) v(xtop.xcore.xscint.top) v(xtop.xcore.xscint.xg11.p1)
.save v(xtop.xcore.xscint.xg13.n1) v(xtop.xcore.xscint.xg2.p1) v(xtop.xcore.xscint.xg4.p1)
.save v(xtop.xcore.xscint.xg9.p1) v(xtop.xdivider.m1_0) v(xtop.xdivider.m1_1) v(xtop.xdivider.m1_2)
.save v(xtop.xdivider.m1_3) v(xtop.xdivider.m1_4) v(xtop.xdivider.m1_5) v(xtop.xdivider.m1_6) v(xtop.xdivider.m1_7)
.save v(xtop.xdivider.m2_0) v(xtop.xdivider.m2_1) v(xtop.xdivider.m2_2) v(xtop.xdivider.m2_3) v(xtop.xdivider.m3_0)
.save v(xtop.xdivider.m3_1) v(xtop.xdivider.mid) v(xtop.xdivider.t0) v(xtop.xdivider.t1) v(xtop.xdivider.t10)
.save v(xtop.xdivider.t11) v(xtop.xdivider.t12) v(xtop.xdivider.t13) v(xtop.xdivider.t14) v(xtop.xdivider.t15)
.save v(xtop.xdivider.t2) v(xtop.xdivider.t3) v(xtop.xdivider.t4) v(xtop.xdivider.t5) v(xtop.xdivider.t6)
.save v(xtop.xdivider.t7) v(xtop.xdivider.t8) v(xtop.xdivider.t9) v(xtop.xdivider.trimb0) v(xtop.xdivider.trimb1)
.save v(xtop.xdivider.trimb2) v(xtop.xdivider.trimb3) v(xtop.xgate.clkb) v(xtop.xgate.enable)
.save v(xtop.xgate.enable_bar) v(xtop.xgate.gated) v(xtop.xgate.gated_bar) v(xtop.xgate.gated_mid)
.save v(xtop.xgate.held) v(xtop.xgate.nor1) v(xtop.xgate.nor1_mid) v(xtop.xgate.nor2) v(xtop.xgate.nor2_mid)
.save v(xtop.xgate.ph1_bar) v(xtop.xgate.ph1_early) v(xtop.xgate.ph1_late) v(xtop.xgate.ph2_bar)
.save v(xtop.xgate.ph2_early) v(xtop.xgate.ph2_late) v(xtop.xgate.shift) v(xtop.xgate.shift_bar)
.save v(xtop.xphases.back1) v(xtop.xphases.back2) v(xtop.xphases.clear) v(xtop.xphases.clkb) v(xtop.xphases.clkbb)
.save v(xtop.xphases.hold1) v(xtop.xphases.hold2) v(xtop.xphases.late1) v(xtop.xphases.late1b) v(xtop.xphases.late2)
.save v(xtop.xphases.late2b) v(xtop.xphases.runb) v(xtop.xphases.set1) v(xtop.xphases.set1b) v(xtop.xphases.set2)
.save v(xtop.xphases.set2b) v(xtop.xphases.sync1) v(xtop.xphases.sync2) v(xtop.xphases.x10.mid)
.save v(xtop.xphases.x20.mid) v(xtop.xphases.x32.master) v(xtop.xphases.x32.masterb) v(xtop.xphases.x32.masterfb)
.save v(xtop.xphases.x32.slave) v(xtop.xphases.x32.slavefb) v(xtop.xphases.x32.x2.mid) v(xtop.xphases.x32.x6.mid)
.save v(xtop.xphases.x33.master) v(xtop.xphases.x33.masterb) v(xtop.xphases.x33.masterfb) v(xtop.xphases.x33.slave)
.save v(xtop.xphases.x33.slavefb) v(xtop.xphases.x33.x2.mid) v(xtop.xphases.x33.x6.mid) v(xtop.xpump.m10a)
.save v(xtop.xpump.m10b) v(xtop.xpump.m4) v(xtop.xpump.m5) v(xtop.xpump.m6) v(xtop.xpump.m7) v(xtop.xpump.m8)
.save v(xtop.xpump.m9) v(xtop.xpump.n1) v(xtop.xpump.n10) v(xtop.xpump.n2) v(xtop.xpump.n3) v(xtop.xpump.n4)
.save v(xtop.xpump.n5) v(xtop.xpump.n6) v(xtop.xpump.n7) v(xtop.xpump.n8) v(xtop.xpump.n9) v(xtop.xpump.ph1_bar)
.save v(xtop.xpump.ph2_bar) v(xtop.xpump.plate1) v(xtop.xpump.plate2) v(xtop.xpump.xd0.well) v(xtop.xpump.xd1.well)
.save v(xtop.xpump.xd10.well) v(xtop.xpump.xd2.well) v(xtop.xpump.xd3.well) v(xtop.xpump.xd4.well)
.save v(xtop.xpump.xd5.well) v(xtop.xpump.xd6.well) v(xtop.xpump.xd7.well) v(xtop.xpump.xd8.well)
.save v(xtop.xpump.xd9.well) v(xtop.xpump.xr10a.gate) v(xtop.xpump.xr10b.gate) v(xtop.xpump.xr4.gate)
.save v(xtop.xpump.xr5.gate) v(xtop.xpump.xr6.gate) v(xtop.xpump.xr7.gate) v(xtop.xpump.xr8.gate)
.save v(xtop.xpump.xr9.gate)

* Plain trapezoidal steps of 0.2 to 1 ns ring on stacked nodes of a few fF, whose time constant is a few ps, and
* threw the phase generator's NOR stack node to -1.6 V (ff_hot). Damping the trapezoidal rule keeps those nodes
* where tight steps put them, for about 8 % more CPU.
.option xmu=0.3

.tran 0.5n {tstop} 0 1n
.control
run
write stress.raw
shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
.endc
.end

integrator ota loop gain in both phases
.include ../cells/sprig_ota.spice
.include ../cells/sprig_scint.spice
.include ../cells/sprig_comp.spice
.include ../cells/sprig_bias.spice
.param vdd=1.8 vddio=3.3

* one integrator held in one phase, with its three comparators as load and the loop opened at
* the ota output. every copy has its own references so that an injection cannot reach another
* copy, and 1 Gohm paths give the floating summing and middle nodes a dc point.
.subckt loop vdd vota p1 p1b p2 p2b clk out vint
xota vota 0 vcm sum out ibias sprig_ota
xsc vdd 0 vin vfb vcm sum mid cib vint p1 p1b p1 p1b p2 p2b p2 p2b vdd 0 0 sprig_scint
xcmp vdd 0 vint vcm clk 0 pen sprig_comp
xlimh vdd 0 cib vlimh clk 0 limh sprig_comp
xliml vdd 0 vliml cib clk 0 liml sprig_comp
rdcsum vint sum 1e9
rdcmid vint mid 1e9

* references and bias from the bias block of the design, one for each copy
xbias vdd vdd 0 vdd biasok vcm vlimh vliml ibias vdd sprig_bias
vvin vin_src 0 0.8
rvin vin_src vin 1k
vvfb vfb_src 0 0.8
rvfb vfb_src vfb 1k
.ends loop

vdd vdd 0 {vdd}
vota1 vota1 0 {vdd}

* phase 1: Cz shorted, Cs sampling VIN, clock high
x1v vdd vota1 vdd 0 0 vdd vdd out1v vint1v loop
x1i vdd vdd vdd 0 0 vdd vdd out1i vint1i loop

* phase 2: Cs on the summing node, Ci in series with Cz, clock low
x2v vdd vdd 0 vdd vdd 0 0 out2v vint2v loop
x2i vdd vdd 0 vdd vdd 0 0 out2i vint2i loop

* the comparators run with RUN low, which loads their inputs exactly as in operation (samplers
* closed while CLK is low) but keeps their latches out of the operating point. the held inputs of
* the phase-1 copies and the phase-1 load of the phase-2 copies float, so they get starting guesses.
.nodeset v(x1v.xbias.enb)=0 v(x1v.xbias.su)=0 v(x1v.xbias.vbn)=0.6 v(x1v.xbias.vbp)={vdd-0.75} v(x1v.xbias.ok)={vdd}
.nodeset v(x1i.xbias.enb)=0 v(x1i.xbias.su)=0 v(x1i.xbias.vbn)=0.6 v(x1i.xbias.vbp)={vdd-0.75} v(x1i.xbias.ok)={vdd}
.nodeset v(x2v.xbias.enb)=0 v(x2v.xbias.su)=0 v(x2v.xbias.vbn)=0.6 v(x2v.xbias.vbp)={vdd-0.75} v(x2v.xbias.ok)={vdd}
.nodeset v(x2i.xbias.enb)=0 v(x2i.xbias.su)=0 v(x2i.xbias.vbn)=0.6 v(x2i.xbias.vbp)={vdd-0.75} v(x2i.xbias.ok)={vdd}
.nodeset v(x1v.sum)={vdd/2} v(x1v.mid)={vdd/2} v(x1v.vcm)={vdd/2} v(vint1v)={vdd/2} v(out1v)={vdd/2}
+ v(x1v.xcmp.heldp)={vdd/2} v(x1v.xcmp.heldn)={vdd/2} v(x1v.xlimh.heldp)={vdd/2} v(x1v.xlimh.heldn)={vdd/2} v(x1v.xliml.heldp)={vdd/2} v(x1v.xliml.heldn)={vdd/2}
.nodeset v(x1i.sum)={vdd/2} v(x1i.mid)={vdd/2} v(x1i.vcm)={vdd/2} v(vint1i)={vdd/2} v(out1i)={vdd/2}
+ v(x1i.xcmp.heldp)={vdd/2} v(x1i.xcmp.heldn)={vdd/2} v(x1i.xlimh.heldp)={vdd/2} v(x1i.xlimh.heldn)={vdd/2} v(x1i.xliml.heldp)={vdd/2} v(x1i.xliml.heldn)={vdd/2}
.nodeset v(x2v.sum)={vdd/2} v(x2v.mid)={vdd/2} v(x2v.vcm)={vdd/2} v(vint2v)={vdd/2} v(out2v)={vdd/2}
+ v(x2v.xsc.p1load)={vdd/2}
.nodeset v(x2i.sum)={vdd/2} v(x2i.mid)={vdd/2} v(x2i.vcm)={vdd/2} v(vint2i)={vdd/2} v(out2i)={vdd/2}
+ v(x2i.xsc.p1load)={vdd/2}

* loop breaks: voltage injection in the v copies, current injection in the i copies
vp1v vint1v out1v dc 0 ac 1
vp1i vint1i out1i dc 0
ip1i 0 vint1i dc 0 ac 1
vp2v vint2v out2v dc 0 ac 1
vp2i vint2i out2i dc 0
ip2i 0 vint2i dc 0 ac 1

.control
op
let iota1 = -i(vota1) * 1e6
echo "ivdd_ua = $&iota1"

ac dec 40 1e3 1e10

* loop gain from both injections (Middlebrook's general result)
let tv1 = -v(out1v) / v(vint1v)
let ti1 = i(vp1i) / (1 - i(vp1i))
let t1 = (tv1 * ti1 - 1) / (2 + tv1 + ti1)
let tv2 = -v(out2v) / v(vint2v)
let ti2 = i(vp2i) / (1 - i(vp2i))
let t2 = (tv2 * ti2 - 1) / (2 + tv2 + ti2)

let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180 / pi * cph(t1)
let t2ph = 180 / pi * cph(t2)
meas ac f1 when t1db=0 fall=1
meas ac f2 when t2db=0 fall=1
meas ac ph1 find t1ph at=f1
meas ac ph2 find t2ph at=f2
meas ac dc1 find t1db at=1e5
meas ac dc2 find t2db at=1e5
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
let ugf1_mhz = f1 / 1e6
let ugf2_mhz = f2 / 1e6
let gain1_db = dc1
let gain2_db = dc2
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz gain1_db gain2_db

.endc
.end

integrator block bench
.include ../cells/sprig_ota.spice
.include ../cells/sprig_scint.spice
.include ../cells/sprig_comp.spice
.param vdd=1.8 vddio=3.3

* clock rises at 10 ns + k 50 ns and falls 25 ns later; phase 2 of window m ends at 59 ns + m 50 ns
.param tper=50n

* supply and bias stand-in (10 uA sunk by an nmos mirror)
vdd vdd 0 {vdd}
vota vdda 0 {vdd}
vdig vddd 0 {vdd}
iref vdd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references from dividers of vdd
rcm1 vdd vcm 100k
rcm2 vcm 0 100k
ccm vcm 0 5p
rlh1 vdd vlimh {100k * (1 - 0.1 / vdd)}
rlh2 vlimh 0 {100k * (1 + 0.1 / vdd)}
clh vlimh 0 5p
rll1 vdd vliml {100k * (1 + 0.1 / vdd)}
rll2 vliml 0 {100k * (1 - 0.1 / vdd)}
cll vliml 0 5p

* clock and phases, as the phase generator makes them
vclk clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 24n {tper})
rclk clk_src clk 50
vp1 p1_src 0 pulse(0 {vdd} 10.85n 0.3n 0.3n 22.7n {tper})
vp1b p1b_src 0 pulse({vdd} 0 10.85n 0.3n 0.3n 22.7n {tper})
vp1e p1e_src 0 pulse(0 {vdd} 10.25n 0.3n 0.3n 22.7n {tper})
vp1eb p1eb_src 0 pulse({vdd} 0 10.25n 0.3n 0.3n 22.7n {tper})
vp2 p2_src 0 pulse(0 {vdd} 35.85n 0.3n 0.3n 22.7n {tper})
vp2b p2b_src 0 pulse({vdd} 0 35.85n 0.3n 0.3n 22.7n {tper})
vp2e p2e_src 0 pulse(0 {vdd} 35.25n 0.3n 0.3n 22.7n {tper})
vp2eb p2eb_src 0 pulse({vdd} 0 35.25n 0.3n 0.3n 22.7n {tper})
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp1e p1e_src p1e 100
rp1eb p1eb_src p1eb 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100
rp2e p2e_src p2e 100
rp2eb p2eb_src p2eb 100

* RUN rises as phase 2 of window 3 begins and falls as window 53 begins
vrun run_src 0 pwl(0 0 185n 0 185.5n {vdd} 2685n {vdd} 2685.5n 0)
rrun run_src run 1k

* VIN - VFB: +10 mV in windows 3-6, -10 mV in 7-10, 0 in 11-20, +25 mV in 21-36, -25 mV in 37-52,
* +25 mV from 53 on; VFB moves during phase 1, while it is disconnected
vvin vin_src 0 0.8
rvin vin_src vin 1k
vvfb vfb_src 0 pwl(0 0.79 365n 0.79 366n 0.81 565n 0.81 566n 0.8 1065n 0.8 1066n 0.775
+ 1865n 0.775 1866n 0.825 2665n 0.825 2666n 0.775)
rvfb vfb_src vfb 1k

* integrator; the Cs plates and the phase-1 load float at t = 0, so they get starting guesses
xota vdda 0 vcm sum vint ibias sprig_ota
xsc vddd 0 vin vfb vcm sum mid cib vint p1 p1b p1e p1eb p2 p2b p2e p2eb run limh liml sprig_scint
xcmp vddd 0 vint vcm clk run pen sprig_comp
xlimh vddd 0 cib vlimh clk run limh sprig_comp
xliml vddd 0 vliml cib clk run liml sprig_comp
.nodeset v(xsc.top)={vdd/2} v(xsc.bottom)=0.8 v(xsc.p1load)={vdd/2}

* sample and hold of MID - VCM at the end of every phase 2, for the limit figures
emid midrel 0 cib vcm 1
ssh midrel midheld shctl 0 shswitch
csh midheld 0 1p
vshctl shctl 0 pulse(0 1 59n 0.1n 0.1n 0.5n {tper})
.model shswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* clock gate latch input as the load on PEN
xln penb pen 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp penb pen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cpen pen 0 5f

.option reltol=1e-4
.save v(mid) v(cib) v(vint) v(vcm) v(pen) v(midheld) i(vota) i(vdig)
.tran 0.5n 2850n

* states about vcm at the end of phase 2 of window m (59.7 ns + m 50 ns)
.meas tran mid3 find par('v(cib) - v(vcm)') at=209.7n
.meas tran mid6 find par('v(cib) - v(vcm)') at=359.7n
.meas tran mid7 find par('v(cib) - v(vcm)') at=409.7n
.meas tran mid10 find par('v(cib) - v(vcm)') at=559.7n
.meas tran mid11 find par('v(cib) - v(vcm)') at=609.7n
.meas tran mid20 find par('v(cib) - v(vcm)') at=1059.7n
.meas tran up5 find par('v(vint) - v(mid)') at=309.7n
.meas tran up9 find par('v(vint) - v(mid)') at=509.7n
.meas tran midmax max v(midheld) from=1060n to=1860n
.meas tran midmin min v(midheld) from=1860n to=2660n
.meas tran penrun1 max v(pen) from=0 to=185n
.meas tran penrun2 max v(pen) from=2690n to=2850n
.meas tran iota avg i(vota) from=1060n to=1860n
.meas tran idig avg i(vdig) from=1060n to=1860n

* figures
.meas tran ki param='((mid6 - mid3) - (mid10 - mid7)) / (3 * 20m)'
.meas tran kp param='(up5 - up9) / 20m'
.meas tran offset_mv param='(mid20 - mid11) / 9 / ki * 1e3'
.meas tran limit_mv param='midmax * 1e3'
.meas tran limit_low_mv param='midmin * 1e3'
.meas tran pen_runlow_v param='max(penrun1, penrun2)'
.meas tran iota_ua param='-iota * 1e6'
.meas tran idig_ua param='-idig * 1e6'
.end

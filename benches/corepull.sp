re-enable of the extracted core from a released integrator
.include ../cells/sprig_phases.spice
.param vdd=1.8 vddio=3.3 vin0=0.7

* supply; EN rises at 20 ns to clear the synchronisers
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 1k

* references held by sources, so that the row rests on the core alone and not on the
* start-up of the bias: VCM at VDD/2, the limits 50 mV either side, 10 uA into IBOTA
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100
vlimh vlimh 0 {vdd/2 + 0.05}
vliml vliml 0 {vdd/2 - 0.05}
iref vdd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbiasa ibotaa nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbiasb ibotab nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock through 50 ohm with 1 ns edges; BIASOK is driven, so RUN rises two phase 2 edges after 150 ns
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vok ok 0 pwl(0 0 150n 0 151n {vdd})

* VIN and VFB through 1 kohm: core a sees VFB 10 mV below VIN, core b 10 mV above
vvin vin_src 0 {vin0}
rvina vin_src vina 1k
rvinb vin_src vinb 1k
vfba vfba_src 0 {vin0 - 0.01}
rvfba vfba_src vfba 1k
vfbb vfbb_src 0 {vin0 + 0.01}
rvfbb vfbb_src vfbb 1k

* two independent loops, each with its own phases
xphasesa vdd 0 clk en ok clkia p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba runa sprig_phases
xa vdd 0 vina vfba vcm vlimh vliml ibotaa clkia p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba runa pena sprig_core
xphasesb vdd 0 clk en ok clkib p1b p1bb p1eb p1ebb p2b p2bb p2eb p2ebb runb sprig_phases
xb vdd 0 vinb vfbb vcm vlimh vliml ibotab clkib p1b p1bb p1eb p1ebb p2b p2bb p2eb p2ebb runb penb sprig_core

* clock gate latch input as the load on PEN
xlna penba pena 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpa penba pena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cpena pena 0 5f
xlnb penbb penb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpb penbb penb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cpenb penb 0 5f

.save v(runa) v(pena) v(runb) v(penb) v(vdd)
.tran 0.5n 500n

.control
run
let half = v(vdd)[0] / 2
meas tran releasea when v(runa)=$&half rise=1
meas tran risea when v(pena)=$&half rise=1
meas tran highb max v(penb) from=50n to=500n
let reenable_cycles = (risea - releasea) / 50e-9
* PEN rising with VFB above VIN is a loop of the wrong sign, so the figure fails
if highb > half
  let reenable_cycles = 1000
end
let stay_low_pen_v = highb
print reenable_cycles stay_low_pen_v
.endc
.end

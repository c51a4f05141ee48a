comparator block bench
.include ../cells/sprig_comp.spice
.param vdd=1.8 vddio=3.3
.param vcm={vdd/2}

* supply and clock
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vrun run_src 0 pwl(0 0 4n 0 5n {vdd} 3300n {vdd} 3301n 0)
rrun run_src run 1k

* differential input about vcm, changed while CLK is low: +1, -1, +1, -1 mV, then a ramp
* from -3 mV to +3 mV at 0.1 mV a cycle, then +1 mV while RUN is low
vdiff diff 0 pwl(0 1m 45n 1m 46n -1m 95n -1m 96n 1m 145n 1m 146n -1m 195n -1m
+ 196n -3m 3196n 3m 3246n 3m 3247n 1m)
einp inp_src vcm_node diff 0 0.5
einn inn_src vcm_node diff 0 -0.5
vcm vcm_node 0 {vcm}
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 2f
cinn inn 0 2f

xdut vdd 0 inp inn clk run out sprig_comp

* clock gate latch input as load
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cout out 0 5f
coutb outb 0 1f

.save v(out) v(clk) v(diff) v(run) v(inp) v(inp_src) i(vdd)
.option reltol=1e-4
.tran 0.2n 3400n

.meas tran drise trig v(clk) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran dfall trig v(clk) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=1
.meas tran drise2 trig v(clk) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=2
.meas tran dfall2 trig v(clk) val={vdd/2} rise=4 targ v(out) val={vdd/2} fall=2
.meas tran iavg avg i(vdd) from=5n to=205n
.meas tran kick max par('abs(v(inp) - v(inp_src))') from=5n to=205n
.meas tran tflip when v(out)={vdd/2} rise=3
.meas tran outrun max v(out) from=3310n to=3400n

* figures
.meas tran delay_rise_ns param='max(drise, drise2) * 1e9'
.meas tran delay_fall_ns param='max(dfall, dfall2) * 1e9'
.meas tran delay_ns param='max(delay_rise_ns, delay_fall_ns)'
.meas tran offset_mv param='-3 + 6 * (floor((tflip - 10.5e-9) / 50e-9) * 50e-9 + 10.5e-9 - 196e-9) / 3000e-9'
.meas tran ivdd_ua param='-iavg * 1e6'
.meas tran runlow_out_v param='outrun'
.meas tran kick_mv param='kick * 1e3'
.end

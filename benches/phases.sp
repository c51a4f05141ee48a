phases block bench
.param vdd=1.8 vddio=3.3
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 24n 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vok ok_src 0 pwl(0 0 60n 0 61n {vdd})
rok ok_src biasok 1k
x1 vdd 0 clk en biasok clki p1 p1b p1e p1eb p2 p2b p2e p2eb run sprig_phases

* switch gates and comparator strobes as loads
cl1 p1 0 20f
cl2 p1b 0 20f
cl3 p1e 0 15f
cl4 p1eb 0 15f
cl5 p2 0 20f
cl6 p2b 0 20f
cl7 p2e 0 15f
cl8 p2eb 0 15f
cl9 clki 0 40f
cl10 run 0 20f

.tran 0.5n 400n
.meas tran gap12 trig v(p1) val={vdd/2} fall=5 targ v(p2e) val={vdd/2} rise=5
.meas tran gap21 trig v(p2) val={vdd/2} fall=5 targ v(p1e) val={vdd/2} rise=5
.meas tran early1 trig v(p1e) val={vdd/2} fall=5 targ v(p1) val={vdd/2} fall=5
.meas tran early2 trig v(p2e) val={vdd/2} fall=5 targ v(p2) val={vdd/2} fall=5
.meas tran clk2p1 trig v(clk) val={vdd/2} rise=6 targ v(p1) val={vdd/2} rise=6
.meas tran runup when v(run)={vdd/2} rise=1
.meas tran iavg avg i(vdd) from=200n to=400n
.meas tran nonoverlap_ns param='min(gap12, gap21) * 1e9'
.meas tran early_ns param='min(early1, early2) * 1e9'
.meas tran delay_ns param='clk2p1 * 1e9'
.meas tran run_ns param='runup * 1e9'
.meas tran ivdd_ua param='-iavg * 1e6'
.end

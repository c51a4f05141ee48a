start-up from supply ramps and EN at VIN = 0.7 V
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin=0.7

* supplies ramp in 1 us, EN rises after them; the operating point of a circuit without supplies is no help, so
* the run starts from all nodes at 0 V
vdd vddsrc 0 pwl(0 0 1u {vdd})
rdd vddsrc vdd 1
vddio vddiosrc 0 pwl(0 0 0.2u 0 1.2u {vddio})
rddio vddiosrc vddio 1
vddp vddpsrc 0 pwl(0 0 0.2u 0 1.2u {vddio})
rddp vddpsrc vddp 1
ven ensrc 0 pwl(0 0 1.5u 0 1.501u {vdd})
ren ensrc en 1k
vvin vinsrc 0 {vin}
rvin vinsrc vin 1k

vclk clksrc 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclk clksrc clk 50
vtrim0 trim0src 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim0 trim0src trim0 1k
rtrim1 trim1src trim1 1k
rtrim2 trim2src trim2 1k
rtrim3 trim3src trim3 1k

xtop vdd vddio vddp 0 vin vout clk en trim0 trim1 trim2 trim3 pen sprig_top
cload vout 0 20p
* 10 uA that fades out below a few hundred mV, as a wordline draws nothing at 0 V
bload vout 0 i = 10u * (1 - exp(-max(v(vout), 0) / 0.2))

.control
save v(vout) v(pen) v(clk) v(vinsrc) v(en) v(xtop.run)
tran 0.5n 18u 0 1n uic
write startup.raw v(vout) v(pen) v(clk) v(vinsrc) v(en) v(xtop.run)
shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
.endc
.end

* supplies through their source resistance
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1
vddio vddiosrc 0 {vddio}
rddio vddiosrc vddio 1
vddp vddpsrc 0 {vddio}
rddp vddpsrc vddp 1

* clock from 50 Ohm with 1 ns edges, rising at 25 ns
vclk clksrc 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclk clksrc clk 50

* trim code pins
vtrim0 trim0src 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim0 trim0src trim0 1k
rtrim1 trim1src trim1 1k
rtrim2 trim2src trim2 1k
rtrim3 trim3src trim3 1k

* VIN from 1 kOhm
rvin vinsrc vin 1k

* the generator and its wordline load
xtop vdd vddio vddp 0 vin vout clk en trim0 trim1 trim2 trim3 pen sprig_top
cload vout 0 20p
* 10 uA that fades out below a few hundred mV, as a wordline draws nothing at 0 V
bload vout 0 i = 10u * (1 - exp(-max(v(vout), 0) / 0.2))

.include staircase.inc

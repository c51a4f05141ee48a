sprig_divider ratio, trim step, string current and step response
.param vdd=1.8 vddio=3.3
.include ../cells/sprig_divider.spice
.include ../cells/sprig_buffer.spice
.include ../cells/sprig_bias.spice

* supplies
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

* output held at 8 V, then a 100 mV step with a 1 ns edge through 1 kohm
vhold hold 0 dc 8
vstep vsrc hold dc 0 pwl(0 0 20n 0 21n 0.1)
rsrc vsrc vout 1k

* trim pins through 50 ohm, code 8
vtrim0 trim0s 0 dc 0
vtrim1 trim1s 0 dc 0
vtrim2 trim2s 0 dc 0
vtrim3 trim3s 0 dc {vdd}
rtrim0 trim0s trim0 50
rtrim1 trim1s trim1 50
rtrim2 trim2s trim2 50
rtrim3 trim3s trim3 50

xdiv vout vdd 0 trim0 trim1 trim2 trim3 vtap sprig_divider

* buffer input as the tap's load, biased from the bias block
xbias vdd vddio 0 vdd ok vcm vlimh vliml iota ibbuf sprig_bias
xmota iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbuf vddio 0 vtap vfb ibbuf sprig_buffer
cfb vfb 0 200f

.save vout vtap vhold#branch vdd

.control
op
let vd = v(vdd)
let ratio8 = v(vtap) / v(vout)
let ppm8 = (ratio8 / 0.1 - 1) * 1e6
set r8 = "$&ratio8"
set ppm = "$&ppm8"
set vd = "$&vd"
alter vtrim3 dc = 0
op
let r0 = v(vtap) / v(vout)
set r0 = "$&r0"
alter vtrim0 dc = $vd
alter vtrim1 dc = $vd
alter vtrim2 dc = $vd
alter vtrim3 dc = $vd
op
let r15 = v(vtap) / v(vout)
let step_pct = ($r0 - r15) / (15 * $r8) * 100
echo "ratio8 = $r8"
echo "ratio8_ppm = $ppm"
echo "ratio0 = $r0"
echo "ratio15 = $&r15"
echo "step_pct = $&step_pct"
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vhold dc = 9
op
let i9_ua = -vhold#branch * 1e6
echo "i9_ua = $&i9_ua"
alter vhold dc = 8
alter vtrim3 dc = $vd

tran 0.1n 200n
let n = length(time)
let v0 = vtap[0]
let v1 = $r8 * vout[n - 1]
let vth = v0 + 0.9 * (v1 - v0)
let t90 = 999n
let k = 0
while k < n
  if time[k] > 20n and vtap[k] >= vth
    let t90 = time[k] - 20n
    let k = n
  end
  let k = k + 1
end
let k = 0
let e25 = 0
while k < n
  if time[k] >= 45n
    let e25 = (vtap[k] - v1) / (v1 - v0) * 100
    let k = n
  end
  let k = k + 1
end
let t90_ns = t90 * 1e9
echo "t90_ns = $&t90_ns"
echo "err25_pct = $&e25"
.endc
.end

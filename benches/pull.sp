re-enable after VOUT is pulled 100 mV below its set point
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.7
vvin vinsrc 0 {vin0}
ven ensrc 0 {vdd}
ren ensrc en 1k
.include regulated.inc

* the pull, and a marker of its start for the measurement
ipull vout 0 dc 0
vmark pull 0 dc 0

.control
save v(vout) v(pen) v(clk) v(vinsrc) v(vdd) v(xtop.ph1) v(pull) v(xtop.xcore.limh) v(xtop.xcore.liml)
stop when time > 6.0u
* 0.25 ns steps: with 1 ns the limit cycle is not converged and the limit comparators can trip falsely
tran 0.5n 8.5u 0 0.25n
let half = v(vdd)[0] / 2
let was = 0
let tries = 0

* step from decision to decision, 13 ns after each rising clock edge, until PEN has just fallen. PEN falls up to
* 6 ns after the edge at ss_cold, and a pull 8 ns after the edge came under 5 ns after the fall.
while tries < 40
  let now = time[length(time) - 1]
  let next = (floor((now - 25n) / 50n) + 1) * 50n + 38n
  set next = "$&next"
  delete all
  stop when time > $next
  resume
  let high = v(pen)[length(time) - 1] gt half
  if was and not high
    break
  end
  let was = high
  let tries = tries + 1
end

* a 0.8 mA, 5 ns pull takes 200 mV from 20 pF
let now = time[length(time) - 1]
let start = now + 2n
let release = start + 5n
let finish = start + 400n
set start = "$&start"
set release = "$&release"
set finish = "$&finish"
delete all
stop when time > $start
resume
alter ipull dc = 0.8m
alter vmark dc = 1.8
delete all
stop when time > $release
resume
alter ipull dc = 0
delete all
stop when time > $finish
resume
write pull.raw v(vout) v(pen) v(clk) v(vinsrc) v(xtop.ph1) v(pull) v(xtop.xcore.limh) v(xtop.xcore.liml)
shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
.endc
.end

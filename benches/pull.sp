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
save v(vout) v(pen) v(clk) v(vinsrc) v(vdd) v(xtop.ph1) v(pull)
stop when time > 1.2u
tran 0.5n 4u
let half = v(vdd)[0] / 2
let idle = 0
let tries = 0

* step from decision to decision until three in a row were low, then pull 5 ns after that decision
while tries < 40
  let now = time[length(time) - 1]
  let next = (floor((now - 25n) / 50n) + 1) * 50n + 30n
  set next = "$&next"
  delete all
  stop when time > $next
  resume
  if v(pen)[length(time) - 1] < half
    let idle = idle + 1
  else
    let idle = 0
  end
  if idle >= 3
    break
  end
  let tries = tries + 1
end

* a 0.8 mA, 5 ns pull takes 200 mV from 20 pF
let now = time[length(time) - 1]
let release = now + 5n
let finish = now + 400n
set release = "$&release"
set finish = "$&finish"
alter ipull dc = 0.8m
alter vmark dc = 1.8
delete all
stop when time > $release
resume
alter ipull dc = 0
delete all
stop when time > $finish
resume
write pull.raw v(vout) v(pen) v(clk) v(vinsrc) v(xtop.ph1) v(pull)
.endc
.end

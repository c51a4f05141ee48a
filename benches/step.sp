program step of VIN from 0.78 to 0.80 V at four instants over one regulation period
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.78 vin1=0.80 tstep=1
vvin vinsrc 0 pwl(0 {vin0} {tstep} {vin0} {tstep+1n} {vin1})
ven ensrc 0 {vdd}
ren ensrc en 1k
.include regulated.inc

.control
save v(vout) v(pen) v(clk) v(vinsrc) v(vdd)

* the limit cycle's period from three PEN rises after 0.6 us
tran 0.5n 2u
let half = v(vdd)[0] / 2
meas tran first when v(pen)=$&half rise=1 td=0.6u
meas tran second when v(pen)=$&half rise=1 td=$&first
meas tran third when v(pen)=$&half rise=1 td=$&second
let period = (third - first) / 2
let base = third + period
set period = "$&period"
set base = "$&base"
destroy all

* the same run again, stepped a quarter period apart; the final window opens 3.5 us after each step
foreach quarter 0 1 2 3
  setplot const
  let at = $base + $quarter * $period / 4
  let finish = at + 5.1u
  set at = "$&at"
  set finish = "$&finish"
  alterparam tstep = $at
  reset
  save v(vout) v(pen) v(clk) v(vinsrc)
  tran 0.5n $finish
  set name = "step$quarter"
  set file = "$name{.raw}"
  write $file v(vout) v(pen) v(clk) v(vinsrc)
  destroy all
end
.endc
.end

program step of VIN from 0.78 to 0.80 V at four instants over one regulation period
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.78 vin1=0.80 tstep=1.2u
vvin vinsrc 0 pwl(0 {vin0} {tstep} {vin0} {tstep+1n} {vin1})
ven ensrc 0 {vdd}
ren ensrc en 1k
.include regulated.inc

.control
set base = 1.2u
set tail = 5.2u

* the first step at a fixed instant; the regulation period before it places the other three a quarter apart
foreach quarter 0 1 2 3
  if $quarter gt 0
    setplot const
    let at = $base + $quarter * $period / 4
    let finish = at + $tail
    set at = "$&at"
    set finish = "$&finish"
    alterparam tstep = $at
    reset
  else
    let finish = $base + $tail
    set finish = "$&finish"
  end
  save v(vout) v(pen) v(clk) v(vinsrc) v(vdd) v(xtop.xcore.limh) v(xtop.xcore.liml)
  tran 0.5n $finish 0 1n
  if $quarter eq 0
    let half = v(vdd)[0] / 2
    meas tran first when v(pen)=$&half rise=1 td=0.4u
    meas tran fifth when v(pen)=$&half rise=5 td=0.4u
    let period = (fifth - first) / 4
    set period = "$&period"
  end
  set name = "step$quarter"
  set file = "$name{.raw}"
  write $file v(vout) v(pen) v(clk) v(vinsrc) v(xtop.xcore.limh) v(xtop.xcore.liml)
  shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
  destroy all
end
.endc
.end

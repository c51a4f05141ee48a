device voltages through a full-scale step from 5 V and an EN start-up at 9 V
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.5 vin1=0.9 tstep=1u enlow=100 enhigh=100
vvin vinsrc 0 pwl(0 {vin0} {tstep} {vin0} {tstep+1n} {vin1})
ven ensrc 0 pwl(0 {vdd} {enlow} {vdd} {enlow+1n} 0 {enhigh} 0 {enhigh+1n} {vdd})
ren ensrc en 1k
.include regulated.inc

.control
* 0.5 to 0.9 V from a settled 5 V
tran 0.5n 12u
write stress_step.raw
destroy all

* EN low for 1 us, then up again, at VIN = 0.9 V from a settled 9 V; the output is back within 8 us
alterparam vin0 = 0.9
alterparam enlow = 0.5u
alterparam enhigh = 1.5u
reset
tran 0.5n 8u
write stress_en.raw
destroy all
.endc
.end

device voltages through a full-scale step from a settled 5 V and an EN restart at the new output
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.5 vin1=0.9

* events sized for ss_cold, the slowest slew: the output settles at 9 V about 9.9 us after the step and is back about
* 7.4 us after EN falls, the bias's slow start included, and each wait grows by about 1 us at VIN = 0.92 V. The run
* ends 40 ns into a clock period, between its edges, since an excursion that the end cuts off counts in full.
.param tstep=0.1u enlow={10.4u + 50u*(vin1 - 0.9)} tstop={enlow + 7.94u + 50u*(vin1 - 0.9)}
vvin vinsrc 0 pwl(0 {vin0} {tstep} {vin0} {tstep+1n} {vin1})
ven ensrc 0 pwl(0 {vdd} {enlow} {vdd} {enlow+1n} 0 {enlow+1.5u} 0 {enlow+1.5u+1n} {vdd})
ren ensrc en 1k
.include regulated.inc

* Plain trapezoidal steps of 0.2 to 1 ns ring on stacked nodes of a few fF, whose time constant is a few ps, and
* threw the phase generator's NOR stack node to -1.6 V (ff_hot). Damping the trapezoidal rule keeps those nodes
* where tight steps put them, for about 8 % more CPU.
.option xmu=0.3

.tran 0.5n {tstop} 0 1n
.control
* save only the nodes that rated devices read, listed from this run's own netlist
shell env PYTHONPATH=$ROOT python3 -m sprig.stress saves stress.saves cells.spice run.sp
set nodes = ( `cat stress.saves` )
save $nodes
run
write stress.raw
shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
.endc
.end

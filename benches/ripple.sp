ripple and quiescent current at 8 V
.include ../cells/sprig_top.spice
.param vdd=1.8 vddio=3.3 code=8 vin0=0.8
vvin vinsrc 0 {vin0}
ven ensrc 0 {vdd}
ren ensrc en 1k
.include regulated.inc

.control
save v(vout) v(pen) v(clk) v(vinsrc) i(vdd) i(vddio) v(xtop.xcore.limh) v(xtop.xcore.liml)
* 0.25 ns steps: with 1 ns the limit cycle is not converged and the limit comparators can trip falsely
tran 0.5n 10u 0 0.25n
write ripple.raw v(vout) v(pen) v(clk) v(vinsrc) i(vdd) i(vddio) v(xtop.xcore.limh) v(xtop.xcore.liml)
shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice
.endc
.end

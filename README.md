# SPRIG

SPRIG is a programmable high-voltage generator for SKY130. It makes 5 to 9 V, ten times a control voltage VIN of
0.5 to 0.9 V, from a 1.8 V core supply and a 3.3 V I/O supply, for the program pulses of an on-die floating-gate
weight store. A ten-stage Dickson pump is regulated by a delta-sigma loop: each 50 ns cycle a switched-capacitor stage
takes the charge Cs (VIN - VFB), a PI integrator sums it, and a StrongARM comparator decides whether the next cycle
pumps.

```
 VIN ─────────────────────┐
                          v
              ┌───────────────────────┐ VINT ┌────────────┐ PEN ┌────────────────┐ PH1,PH2 ┌──────────────┐
 VFB ───────> │ sprig_scint, sprig_ota│────> │ sprig_comp │───> │ sprig_clkgate  │───────> │ sprig_pump   │──┬──> VOUT
              │ charge balance and PI │      │ StrongARM  │     │ gate, shifter  │         │ 10 stages    │  │    20 pF, 10 uA
              └───────────────────────┘      └────────────┘     └────────────────┘         └──────────────┘  │
                 ^                                                                                           │
                 │        ┌──────────────┐     ┌──────────────────────────────┐                              │
                 └─ VFB ──│ sprig_buffer │<────│ sprig_divider, 4-bit trim    │<─────────────────────────────┘
                          └──────────────┘     └──────────────────────────────┘
   sprig_bias (reference, VCM and the integral limits, BIASOK) and sprig_phases (clock phases, EN synchroniser)
   serve the loop; sprig_core holds the charge balance, the OTA and the three comparators, sprig_top holds all.
```

## Results

RESULTS_TABLE

## Setting up

Two commands do all the set-up on a fresh machine with the SKY130 PDK in `$PDK_ROOT`, ngspice and Python 3:

```
make sim      # a start-up transient at CORNER=tt VIN=0.8: mean output, ripple and settling time
make test     # the measurement code's tests
```

`make sim CORNER=ss_cold VIN=0.5` picks another corner of `signoff/sprig.limits.toml` and set point.

The project needs `signoff`, the sign-off tool of this design flow, which runs every bench at every corner and holds
each figure to the specification (`signoff run signoff/sprig.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, `sprig_core` and `sprig_top` |
| benches/ | ngspice testbenches; `regulated.inc` and `staircase.inc` start the regulated benches on their steady state |
| sprig/ | the measurements of the whole-circuit benches, the trim bench, CPU accounting |
| tests/ | tests of the measurement code; `tests/faults/` holds the planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design notes |

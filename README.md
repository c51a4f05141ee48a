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

All figures below come from one `signoff run signoff/sprig.toml` of this design, on the schematic (no layout is
drawn yet), at the corners tt (27 C, 1.8/3.3 V), ss_cold (-30 C, 1.62/3.0 V, res and cap low) and ff_hot (100 C,
1.98/3.6 V, res and cap high). A row whose runs failed the settled check is not measured; the figures those runs
printed are given in `signoff/pending` and marked unsettled here.

| row | limit | worst | where | status |
|---|---|---|---|---|
| untrimmed output after start-up at VIN = 0.7 V (function_tt) | +/-150 mV | -6.4 mV | tt | met |
| start-up settling from EN (function) | 20 us | 11.9 us | ff_hot (7.2 at tt, 10.7 at ss_cold) | met |
| quiescent current, VDD and VDDIO | 400 uA | 170 uA | tt | met |
| ripple at 8 V | 300 mV | 339 mV | ff_hot (103 at tt, 91 at ss_cold) | missed |
| program step 0.78 to 0.80 V, worst of four | 3 us | 1.09 and 1.29 us, unsettled | tt, ss_cold | not measured |
| re-enable after a 100 mV pull | 3 cycles | 1.42 cycles | tt (1.42 and 1.40 unsettled at ss_cold and ff_hot) | not measured at two corners |
| set point after the 7 V trim, 5/7/9 V | +/-100 mV | -28 to +21 mV, unsettled (`signoff sim ... trim --corner tt --samples 2 --seed 4`) | tt | not measured |
| device stress through the full-scale step and EN start-up | 100 % | 188 % | ff_hot (126 at tt, 113 at ss_cold) | missed |
| buffer phase margin, vtap 0.5 and 0.9 V | 55 deg | 67.1 deg | tt, vtap 0.5 | met |
| OTA phase margin, phase 1 | 60 deg | 70.4 deg | ss_cold | met |
| OTA phase margin, phase 2 | 60 deg | 87.6 deg | ff_hot | met |
| bias start-up | 5 us | 0.10 us | ss_cold | met |

The model, READY and its flow are not built, so their rows (fullscale_model, model_agreement, ready_*) are not
measured. The verdict of that run was SIGNOFF OPEN, with every miss listed in `signoff/pending`.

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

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

## Ports

`sprig_top` (cells/sprig_top.spice) holds the analog blocks. READY is synthesised logic (rtl/sprig_ready.sv) placed
beside it, which reads PEN, EN and CLK.

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.8 V | core control blocks |
| VDDIO | supply | 3.3 V | buffer, level shifter, bias mirror |
| VDDP | supply | 3.3 V | pump and its clock drivers, on its own pin so that quiescent current excludes them |
| VSS | ground | 0 V | the one ground and substrate |
| VIN | input | 0.5 to 0.9 V | set point, VOUT = 10 VIN |
| VOUT | output | 5 to 9 V | regulated output, 20 pF and 10 uA of load. The set point holds with the 10 uA DC load. Started with no DC load, the output settles well above its set point, outside the +/-100 mV of the set-point rows |
| CLK | input | 1.8 V, 20 MHz | clock |
| EN | input | 1.8 V | low holds PEN low, resets the integrator and READY, and turns the bias off |
| TRIM[3:0] | input | 1.8 V | divider tap, code 8 is the nominal 10:1 ratio and each step adds 0.4 % (-3.2 % to +2.8 %) |
| PEN | output | 1.8 V | the pump enable of each cycle |
| DMAX[4:0] | input | 1.8 V | READY's duty bound, in enabled cycles out of 32 |
| READY | output | 1.8 V | rises at the end of the first frame of 32 cycles that holds 1 to DMAX enabled cycles, at the earliest at the 34th falling edge of CLK after EN rises (EN's release passes two flops); falls as soon as a frame's running count exceeds DMAX, after 16 cycles in a row with PEN low, and at once when EN falls, and a frame in which it falls cannot raise it |

## Model, READY and its flow

The loop model (model/sprig_model.sv) is real-number SystemVerilog that steps once a clock period through the loop
of the architecture: the charge balance with k_i and k_p and its offset at VFB, the integral limit that holds and
bleeds a sixth of the state as the circuit's does, the comparator's threshold and delay, the pump's packet from its
open-circuit voltage and output resistance, the load and the divider's current, and the divider and buffer's lag.
The step bench measures its parameters at each corner in short block runs of the same netlists (pump and clock gate
held at 6 and 9 V, divider and buffer, and the extracted core with its phases and bias), runs it in Icarus at the
four step instants of the transistor runs and through the full-scale step after its own 7 V trim, and prints the
model's figures beside the transistors' (`make model-check`).

READY's registers run on CLK's falling edge, where PEN is stable. Its self-checking testbench (tb/) drives it from
the model through a settled output, a downward step from 9 to 5 V, EN low for three frames, 32 of 32 enabled
cycles and DMAX changed at a frame boundary, then drives PEN one cycle in three and in a burst over DMAX, where
READY must rise within 32 cycles of EN's release and of the next frame's start. A reset test counts unknown
outputs after reset in Icarus. flow/
takes READY through the kit's stock OpenROAD flow on sky130hd at a slow and a fast corner with a 5 % derate.
LVS of READY is not run, because the stock flow's LVS target fails as installed.

## Results

The figures below come from one `.ci/run` of a clean clone of commit 4238e4b under `taskset -c 0,1` (two cores,
`signoff run signoff/core.toml` and `signoff run signoff/sprig.toml`, 2026-12-21, 7,168 CPU seconds and 71
minutes; a run of commit e283924 on eight cores gave the same table in 26 minutes), at the
corners tt (27 C, 1.8/3.3 V), ss_cold (-30 C, 1.62/3.0 V, res and cap low) and ff_hot (100 C, 1.98/3.6 V, res and
cap high). Every whole-circuit bench simulates the extracted layout of `sprig_core` with the schematics of the other
blocks, the block benches are schematic, and the model's rows come from the loop model with its parameters from the
step bench's block runs. A row whose runs failed the settled check is not measured, and the figures those runs
printed are given in `signoff/pending`. `doc/datasheet.md` holds the same table with the model's parameters and the
plots, built by `make datasheet` from that run.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| start-up error at VIN = 0.7 V (function_tt) | +/-150 mV | -52.1 mV | tt | transistors | met |
| start-up settling from EN (function) | 20 us | not printed at ff_hot (final window unsettled) | all | transistors | not measured |
| pumping in every decision from RUN to 0.5 V below the set point (project row) | 100 % | not printed at ff_hot | all | transistors | not measured |
| quiescent current, VDD and VDDIO | 400 uA | 213.7 uA | tt | transistors | met |
| ripple at 8 V | 300 mV | 133.0 mV, the peak-to-peak in the last 2 us of one run; the limit cycle does not repeat, so other windows of the same run read more, and the 150 mV stretch row is met in that window only | ff_hot | transistors | met |
| program step 0.78 to 0.80 V | 3 us | not printed: the first run of each corner fails the settled check | all | transistors | not measured |
| model's program-step settling against the transistors' (model_agreement) | 20 % | not printed, as the transistors' mean has no figure | all | model and transistors | not measured |
| full-scale step 0.5 to 0.9 V within 100 mV of 9 V (fullscale_model) | 30 us | 8.23 us (3.08 to 8.23 us, peak 9.11 to 9.32 V) | ss_cold | model | met |
| re-enable after a 100 mV pull | 3 cycles | 1.24 cycles (1.20 to 1.24) | ss_cold | transistors | met |
| set point after the 7 V trim, 5/7/9 V | +/-100 mV | not printed: every 2.4 us trim run fails the settled check | 4 samples, all corners | transistors | not measured |
| integral-limit trips in regulation (project rows) | 0 | 0 in ripple and pull; not printed in step and trim | all | transistors | met in ripple and pull |
| device stress through the full-scale step and an EN restart | 100 % | 102.93 % (97.78 % ss_cold) | ff_hot | transistors | missed |
| buffer phase margin, vtap 0.5 and 0.9 V | 55 deg | 68.6 deg | tt, vtap 0.9 | schematic | met |
| OTA phase margin, phase 1 | 60 deg | 64.3 deg | ss_cold | schematic | met |
| OTA phase margin, phase 2 | 60 deg | 89.7 deg | ff_hot | schematic | met |
| bias start-up | 5 us | 0.45 us | ss_cold | schematic | met |
| READY testbench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | one run | RTL and model | met |
| READY setup slack, slow and fast corners, 5 % derate | 0 ns | 9.31 and 9.77 ns | sky130hd ss -40 C 1.60 V, ff -40 C 1.95 V | routed layout | met |
| READY hold slack, slow and fast corners, 5 % derate | 0 ns | 0.53 and 0.12 ns | as above | routed layout | met |
| READY routed violations | 0 | 0 | one run | routed layout | met |
| re-enable of the extracted core alone (reenable_core) | 3 cycles | 0.566 cycles (0.527 to 0.566) | ss_cold | extracted core | met |

The drawn core passes DRC and LVS, and `signoff/core.toml` signs off (SIGNOFF PASS). The verdict of
`signoff/sprig.toml` was SIGNOFF OPEN, with every unmet item listed in `signoff/pending`. All four planted faults are
caught: the swapped OTA load switch (ota_pm_phase1), the crossed decision inputs of the layout (LVS), the transposed
divider resistor that the block runs carry into the model (fullscale_model), and READY's late idle stop
(ready_bench).

The set-point and program-step rows, and start-up at ff_hot, are not measured because their runs fail the settled
check: the pump's limit cycle does not repeat within 1.25 us, and the windows that hold its partial-period error
under 2 mV are longer than the runs that the budget allows (`doc/design_notes.md`, limit cycle and time step). The
model's own limit cycle wanders in the same way. `make trim-long` and `make step-long` run the same benches with
longer runs at a 0.25 ns step cap outside CI, and their figures, settled or not, are recorded in
`doc/design_notes.md` (long runs, and the model against the transistors). The run printed 277.2 simulated
microseconds in all, the block runs and the 0.25 ns runs counted like the rest, which is about 297 when a 0.25 ns
microsecond counts 1.4, over the 280 of the budget.

## Open items

`signoff/pending` holds every item that is not met, with its figures and reason. At this commit they are:

| item | state |
|---|---|
| setpoint_5v, setpoint_7v, setpoint_9v, trips_trim | not measured: the 2.4 us trim runs fail the settled check; `make trim-long` gave trimmed errors of -61.7 to +63.6 mV over its samples, but the row fails at 5 V at ss_cold on a mismatch sample whose error at 7 V needs more than the top trim code |
| program_step, trips_step | not measured: a step run at each corner fails the settled check; `make step-long` gave worst settling of 0.98, 1.78 and 0.43 us |
| model_agreement | not measured, as the transistors' mean of four instants has no figure; against `make step-long` the model's means differ by 58, 19.9 and 59 % |
| function, startup_pumping | not measured at ff_hot, where the start-up run's final window fails the settled check |
| stress | 102.93 % at ff_hot, in the first 1.3 ns from an operating point that leaves the limit latches half set |
| offset-bench | the charge balance's offset at VFB is over its 3 mV budget, and no row holds it |
| crossings-ota | the OTA's phase 2 crossover and current miss their budgets at some crossings |
| ci-time | about 297 weighted simulated microseconds against 280; the two-core run took 71 minutes, within its 100 |
| ready-coverage | READY's testbench has no case with the 16th idle cycle in a frame's last cycle |

## Setting up

Two commands do all the set-up on a fresh machine with the SKY130 PDK in `$PDK_ROOT`, ngspice and Python 3:

```
make sim      # a start-up transient at CORNER=tt VIN=0.8: mean output, ripple and settling time
make test     # the measurement code's tests
```

`make sim CORNER=ss_cold VIN=0.5` picks another corner of `signoff/sprig.limits.toml` and set point. The first
target that needs the extracted core draws it with Magic.

| target | what it does |
|---|---|
| `make sim` | start-up transient at CORNER and VIN |
| `make test` | installs the Python packages and runs the tests of the measurement code |
| `make trim SEED=4` | the 7 V, 27 C trim of mismatch sample 4: untrimmed error, code and the errors at 5, 7 and 9 V |
| `make error-budget` | offset, ratio, ripple and drift terms at 9 V against the +/-100 mV row, each from a named run |
| `make layout` | draws `sprig_core`, runs its DRC and LVS and writes `doc/sprig_core_layout.png` |
| `make stress-092` | the stress bench at VIN = 0.92 V at every corner (recorded in `doc/design_notes.md`) |
| `make startup-range` | the start-up bench at VIN = 0.5 and 0.9 V at every corner (recorded in `doc/design_notes.md`) |
| `make trim-long` | the trim bench with 5 us runs at a 0.25 ns step cap, every run simulated (recorded in `doc/design_notes.md`) |
| `make step-long` | the step bench with its steps 4 us after the start, at a 0.25 ns step cap, all four runs simulated (recorded in `doc/design_notes.md`) |
| `make crossings` | the block benches at the crossings of the supply, temperature and passive ranges |
| `make model-check` | the step bench at CORNER: block runs, the loop model and the four transistor steps, the model's figures beside the transistors' |
| `make ready` | READY's testbench around the model and its reset test in Icarus |
| `make flow` | READY through the stock OpenROAD flow at the slow and fast corners |
| `make datasheet` | doc/datasheet.md and its plots from the last `make signoff` (or CI) run and a `.noise` run at tt |
| `make signoff` | the whole `signoff run` of `signoff/sprig.toml` |
| `make cpu` | the CPU seconds of the last `make signoff`, bench by bench |

The project needs `signoff`, the sign-off tool of this design flow, which runs every bench at every corner and holds
each figure to the specification (`signoff run signoff/sprig.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, `sprig_core` and `sprig_top` |
| benches/ | ngspice testbenches; `regulated.inc` and `staircase.inc` start the regulated benches on their steady state |
| sprig/ | the measurements of the whole-circuit benches, the trim and step command benches, the model's block runs and runs, READY's bench, the error budget, the datasheet and CPU accounting |
| layout/ | the Magic Tcl of `sprig_core` and the script that draws its PNG |
| tests/ | tests of the measurement code; `tests/faults/` holds the planted faults |
| signoff/ | the locked limits, the configurations of the whole circuit and of the drawn core, and the pending list |
| model/ | the real-number loop model and its run top |
| rtl/, tb/, flow/ | READY, its testbench and reset test, and its OpenROAD flow script |
| doc/ | datasheet, design review table, design notes and the plots |

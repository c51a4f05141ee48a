# Design notes

Each entry is a failure met while designing: what failed, its cause and its fix. Figures name the run that made
them; every one of them comes from the schematic (no layout is drawn yet).

## Pump

- A trailing `*` comment on a device line was read as parameters, and a `w=4` inside it overrode the width. Size
  comments beside devices use `$`.
- The pseudo-resistor's well sat on the pump node, so each packet forward-biased a junction and pulled the stacked
  midpoints down 0.2 to 0.27 V in 6 us at ff_hot. The well now sits on the pair's common gate node, so each direction
  carries no more than one device's off current.
- With the stage 8 midpoint tapped to n4, one MIM unit reached 4.85 V at VOUT = 9.5 V (ff_hot). It is tapped to n2,
  which leaves 4.65 V (ss_cold).
- Stage 4 as a single unit reached 4.89 V at VOUT = 9.5 V, so it is stacked as well (stages 4 to 10 are two units).
- A first staircase fit, made while the midpoints were still drifting, was off by up to 200 mV. Refitted after the
  well fix, the formula in `benches/staircase.inc` lies within 32 mV of runs settled at 5, 7 and 9 V at every corner.

- The kit's well junction diode (`sky130_fd_pr__model__parasitic__diode_pd2nw`, and `_ps2dn` as well) stalled the
  start-up transient at 0.57 us, VDD near 1.0 V, with the time step at 0.7 ps and no node moving; the run timed out
  after 30 minutes. Without the diodes the same 0.7 us ran in 22 s. Each well's junction to the substrate is an
  estimated capacitance (10, 17 and 5 fF), and the stress bench holds the body of every high-voltage PMOS to the
  10.5 V junction rating against the substrate in its place.

### Top pump node at 9 V

The plan expected the top node at about VOUT + 0.8 V. The pump's first cut put it 1.7 to 2.0 V above VOUT in
regulation (10.7 to 11.0 V at 9 V), because the g5v0d10v5 PMOS diode drops about 1 V before it conducts and the
plate edges of 0.3 ns drove milliamperes through it. Each attempt below was run on the pump block bench at 9 V
(`signoff sim signoff/sprig.toml pump`, schematic):

| attempt | change | top node at 9 V, ss_cold / ff_hot | current at 9 V, ss_cold |
|---|---|---|---|
| 1 | C10 doubled (2.1 pF) | 10.53 / 10.73 V | not recorded |
| 2 | D9 and D10 four times wider (w = 24 um), plate drivers 6/2.5 um (1.5 ns edges) | 10.19 / 10.05 V | 17.5 uA, under the 18 uA budget |
| 3 | as 2 with plate drivers 10/4 um (about 1 ns edges) | 10.25 / 10.16 V | 19.0 uA |

Attempt 3 is the design. The node stays under 10.5 V while VOUT overshoots 9 V by less than about 0.25 V, which the
stress bench checks through the full-scale step and the EN start-up.

## Clock gate and phases

- The clock gate's level shifter has two operating points, and the operating point once converged with PH2 at 0 V and
  0.76 mA in its pull-up. Benches start PH1 low and PH2 high by `.ic`.
- With l = 2 um delay inverters the gate's delay was 5.1 ns at ss and 100 C. With l = 1.5 um it is 4.2 ns, and the dead
  time stays at 1.4 ns or more.
- The phase generator's delay inverters and drivers were first kit cells; their 166 transistors cost more CPU than the
  rest of the core together. Single-finger inverters and NOR gates of the block's own leave 70, with the same edges.

## Integrator, OTA and comparator

- The comparator decided backwards at 1 mV, because a NAND set-reset latch loaded its regenerating nodes according to
  its state. Buffered set and reset drive a NOR latch.
- At the default reltol a 1 mV decision came out wrong, since 1 mV is near the solver tolerance. The comparator and
  integrator block benches run at reltol = 1e-4; the whole-circuit benches keep the default, where the loop's own
  error signal is tens of mV.
- OTA mirror ratios were 30 to 50 % off, from the strong drain-voltage dependence of the low-threshold PMOS at
  L = 0.5 um and unequal fingers. Every mirror device is made of 2 um fingers at L = 1 um.
- pfet_01v8 has a threshold of 1.0 to 1.2 V at ss_cold, which left the IBIAS diode 0.37 V of headroom. The diode and
  the top current sources are low-threshold devices.
- The OTA's gain was 43 dB with L = 0.15 um cascodes; L = 0.3 um cascodes and long bias diodes give about 58 dB.
- In phase 1 (feedback factor near 1, light load) the loop crossed near 450 MHz with 47 to 52 degrees. A lead network
  and a capacitor on MID both cost phase 2 bandwidth, so two MIM units load VINT in phase 1 only.
- The limit comparators never fired, because StrongARM kickback pulled the undriven MID node down 36 mV during each
  decision. Each comparator samples its inputs onto 15 fF held copies that open before the strobe.
- The samplers on MID lowered the phase 2 feedback factor to 0.18 and the crossover to 47 MHz at ff_hot. The tail
  runs at about 23 uA and the top sources at about 25 uA.
- The low-threshold switches measured 20 to 33 kOhm at VCM and ss_cold (Cs settling with a 10 ns time constant).
  4 to 5 um NMOS switches give 2.5 to 3 kOhm.
- A large Cz reset switch put +25 mV on VINT - MID through its channel charge. A balanced 2/2 um switch leaves about
  +/-10 mV across corners, which the integral state absorbs.
- The OTA's offset under mismatch was 6.9 mV (sigma, 20 seeds at tt in a scratch run, not a bench). A 16/0.5 um input
  pair and a 4/1 um mirror give 4.8 mV. The bench that holds it to the 3 mV budget of the charge balance is not
  written yet.
- The upper limit comparator fired at ff_hot with the integral state at +2 mV against its +55 mV threshold (ripple
  bench, 2.925 us, eight trips in 4.5 us, a scratch rerun of the committed circuit with the comparator's nodes
  saved). The strobe and the held-copy samplers overlapped: with CLKI's 0.15 ns edge the strobe reached 0.79 V while
  the track switches were still half on, and the latch resolved against a 53 mV input. The strobe now comes from a
  three-input nand of CLK, RUN and the samplers' inverted track signal, so the samplers open first. The same rerun
  with the fixed comparator, the integral limit below and the driven VCM gave no trip and 161 mV of ripple (1 ns
  step cap).
- With 1 um by 0.15 um input pairs the comparator's offset was 22.5 and 12.5 mV in two mismatch samples (tt, a
  scratch ramp bench of +/-25 mV). A 4/0.5 um lvt pair, a 1/0.2 um latch and a 1/0.35 um lvt latch pmos give 3.55,
  5.05, 2.55, -2.45, 0.05, -1.45, -1.95 and -7.45 mV over seeds 1 to 8 (3.9 mV sigma). The decision then took
  3.16 ns at ss_cold with the minimum strobe inverter (comparator block bench, 1 mV), and 2.91 ns with a 1/2 um strobe
  driver and 0.84 um nor pull-downs.
- A hold alone (Ci floating while the state is past a limit and the decision pushes it further) let the integral
  state wind to +339 mV in the first cycles after RUN at tt, where the error is 0.8 V, and the output then climbed
  0.5 V past 8 V before the hold released (start-up bench, VIN = 0.8 V, scratch run). The limit now holds and bleeds:
  a tripped cycle floats Ci and shares its charge with Cr (three units, emptied in every phase 2), which takes a sixth
  of the state. The same start-up then pumped in every cycle from RUN to arrival and peaked at 8.13 V.

## Bias, buffer and divider

- VCM stood at 1.19 V before RUN and fell back to 0.90 V only at arrival (start-up bench, tt, VIN = 0.8 V, scratch
  run of the committed circuit). The Cs top plates return to VCM in every phase 1, so the charge balance moves
  Cs (VIN - VFB), about 160 fC a cycle, into the 120 kOhm ladder tap (3 uA). A single-stage follower from a separate
  divider still let VCM rise 39 mV. A two-stage driver (5 uA first stage, 10 uA sinking output stage, 1 pF Miller
  capacitor with its nulling resistor) holds the mean within 0.35 mV at tt and 0.53 mV at ff_hot under a 160 fC push
  every cycle, with a 66 mV kick that settles within the phase (scratch bias bench). The ladder's middle node is the
  driven VCM, so VLIMH and VLIML sit on it and moved 0.3 to 0.5 mV. The bias draws about 40 uA from VDD with it.

- A 20 um long pull-up in the bias start-up fell outside the slow corner's model bins, which stopped the run. It is two
  16 um devices in series.
- The first source resistor gave 15.7 uA in place of 10 uA, once the OTA's low-threshold diode load raised the IBOTA
  drain voltage. The resistor is 17.5 kOhm (l = 53 um).
- IBBUF came out at 4.4 uA beside 9.95 uA on IBOTA, because the two outputs sit at different drain voltages. The IBBUF
  mirror device is 1.1 times the diode's width.
- The buffer's first cut (0.5 pF compensation, 10 uA tail, 23 MHz crossover) took 26 ns to settle after a 0.4 V kick
  from Cs. With 0.25 pF, a 15 uA tail and a 50 uA second stage it crosses at 40 to 64 MHz. A 20 uA tail lowered the
  phase margin to 60 degrees without settling faster and was not kept.
- A compensation divider of 0.5, 0.5 and 2.25 pF jumped to 93 % and sagged to 85 %, because the string's own
  capacitance loads the capacitor nodes. With 1.10, 1.00 and 4.30 pF, balanced with half of each section's string
  capacitance at its ends, the tap reaches 90 % of a VOUT step within 7 ns at every corner.
- A 4.5 MOhm string drew 2.49 uA at ss_cold and 9 V against its 2.5 uA budget. It is 4.7 MOhm (2.38 uA).
- A 4-to-16 decoder driving 16 tap switches (168 transistors) cost about 18 CPU seconds per simulated microsecond by
  itself. The tap selector is a binary tree of transmission gates (68 transistors), whose first level is the 16 tap
  switches.
- The buffer's loop can't be opened inside a cell whose feedback is wired within it, so the amplifier is its own
  subcircuit (`sprig_buffer_amp`) with the inverting input brought out, and the ac bench opens the loop there.

## Whole circuit

- The comparators sampled VINT through an NMOS switch alone. During start-up VINT sits near VDD, where that switch
  tracked too slowly after each decision's kick, and the decisions alternated, so the pump ran every other cycle and
  VOUT stalled near 0 V. The samplers are low-threshold transmission gates.
- The start-up bench first began from an operating point with every supply at 0 V, which ngspice could not find, and
  VOUT began at -11 V. The bench now starts from all nodes at 0 V (`uic`) and ramps the supplies.
- A plain 10 uA current source on VOUT pulled it to -1 V before the pump ran. The benches load VOUT with 10 uA that
  fades out below a few hundred mV, as a wordline draws nothing at 0 V.
- In the first stress run a 1.8 V device of the bias start-up saw 13.9 V: the node between two 16 um pull-ups in
  series had 0.5 fF against their 50 fF gates. The pull-up is one 16 um device (0.7 uA). Kit logic cells, whose
  netlists carry no junction areas, let an inner node of the clock gate's latch reach -2.3 V; the clock gate's latch
  and the phase generator's flip-flops are now drawn from devices with junction areas.

### Limit cycle and the settled check

The regulated output does not repeat each regulation cycle. With the first cut at 8 V and tt the pump fired every
third clock with a fourth idle clock every seven or eight regulation cycles, and the cycle means followed that
pattern over about 30 mV, so fixed 0.5 us windows failed the 5 mV settled check on steady runs. Every averaging
window now spans whole periods of the PEN gap pattern, found from the run. Where the pattern does not repeat within
1.25 us, each window is the shortest whole number of regulation cycles whose partial-period error stays under 2 mV,
bounded by the peak-to-peak of the running sum of (cycle mean - mean) times cycle length over the windows, divided by
the window's length.

With the present loop the gap pattern rarely repeats. Scratch runs on the schematic (tmax 1 ns, 6 us from the
staircase) gave gap sequences such as 3334333334334333 at 7 V, 3224322333323332 at 9 V and
3422432342242424 at 8 V (all tt), with 0.5 us means that wander over about +/-9 mV. The bound then needs windows of several
microseconds: a 9 us ripple run at tt still gave 2.21 mV with two 3.7 us windows. Three loops were tried, each at 7
and 9 V (tt, 6 us, bound with two windows ending at 6 us):

| attempt | Cs, Ci, Cz (units of 67 fF) | k_p, k_i | bound, 1.0 us windows, 7 / 9 V | bound, 1.5 us windows, 7 / 9 V |
|---|---|---|---|---|
| 1 | 3, 15, 1 | 3, 0.2 | 2.3 / 4.4 mV | 1.8 / 3.3 mV |
| 2 | 2, 7, 1 | 2, 0.29 | 6.6 / 4.1 mV | 5.8 / 4.7 mV |
| 3 | 3, 15, 0.75 | 4, 0.2 | 3.4 / 2.4 mV | 4.8 / 2.6 mV |

None holds the bound with windows that fit the runs the CPU budget allows (trim 2 us, a program step 1.4 us before
its step), and attempt 1 is kept. The rows whose runs fail the check (set point, program step, re-enable and, at
some corners, ripple) stand in `signoff/pending` with the figures those runs printed. The limit cycle is set by the
one-bit pump packet (75 to 145 mV on 20 pF against about 28 mV of droop a clock), so a finer packet, not the
measurement, is the lever.

## Benches and simulation

- The first phase bench took 29 CPU seconds for 400 ns, because a 20 ps print step also capped the time step. Benches
  give a print step of 0.5 ns or more and let the step control follow the edges.
- A whole-circuit run at tt took 64 CPU seconds per simulated microsecond with the sparse solver (3,800 time points
  and about 17,000 Newton iterations a microsecond, 560 transistors). KLU with device bypass ran the same 1.5 us in 49.5
  in place of 87.8 CPU seconds, and the mean output moved by 10 uV, so every run uses them.
- ngspice's device bypass together with KLU let the operating point of the OTA bench converge to a false state at
  ss_cold and ff_hot (the enable inverter's output at 0.72 V with its input at VDD); either option alone converged.
  Only KLU is used.
- The operating point of the whole circuit failed its gmin stepping and landed with the bias half started (VCM at
  0.54 V, BIASOK at 0.8 V), so the first microsecond of every regulated bench was a start-up. The staircase file now
  gives the bias nodes `.nodeset` values of a running reference and the integrator and comparator latches `.ic`
  values, and the operating point converges directly.
- `save` in a control block is lost at `reset`, so the step bench's four runs wrote every node (320 MB each). Each run
  now saves its four vectors again.
- Vectors made with `let` in an ngspice control block are lost at the next analysis, so values carried between the
  runs of one deck are kept in `set` variables.

## Run time

Every figure here is wall time of single-threaded ngspice runs on the 8-core machine, from `python3 -m sprig.cputime`
over the run folders, so it is CPU time as long as each run had a core.

| run | load | seconds per simulated us |
|---|---|---|
| ripple bench at tt (4.5 us), `signoff run`, eight runs side by side | full | 49 |
| the same bench, `signoff sim`, four runs side by side, sparse solver | half | 64 |
| the same, KLU | half | 36 |
| whole-circuit benches of the `signoff run`, all corners | full | 43 to 71 |

The architecture's budget of 15 CPU seconds per simulated microsecond is missed by a factor of three. The circuit
has about 560 transistors and the run takes about 3,800 time points and 17,000 Newton iterations a microsecond,
since every 50 ns cycle holds some twenty edges. The runs were shortened before anything else: ripple 4.5 us, pull
about 2.5 us, trim four runs of 3 us, stress 12 and 8 us, start-up 18 us; the step bench keeps its four runs of
5.1 us after the step, which the final-window check needs. The first whole `signoff run` took 41 minutes on 8 cores
(12,200 CPU seconds, when the trim bench still stopped at its first unsettled run).

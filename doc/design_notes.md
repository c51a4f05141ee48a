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

### Stacked units at a 9.5 V output

The pseudo-resistor pairs are far too slow to move within a run, so a change of output divides equally among the
units of a stack and the tap sets only where the split starts. Stage 10's two units tapped to n4 (70 % of the stage
voltage at a settled 5 V) put 5.50 V on the lower unit at a 9.5 V output (pump and clock gate from a settled 5 V into
a regulated 9.5 V, ff_hot, schematic). Stage 10 is three 3.15 pF units tapped to n2 and n6, whose lower unit then
holds 4.34 V at ff_hot and 3.55 V at ss_cold. The worst two-unit stack is stage 8 at 4.56 V (ff_hot); if the
midpoints settled at their taps' mean after a long time at 9.5 V, stages 8 and 9 would reach about 4.77 and 4.55 V,
so they stay at two units. The pump bench gives 18.92 uA at ss_cold and 9 V and a 112.7 mV packet at ff_hot and
8 V; the MIM area grew from 16,270 to 18,890 um2.

## Clock gate and phases

- The clock gate's level shifter has two operating points, and the operating point once converged with PH2 at 0 V and
  0.76 mA in its pull-up. Benches start PH1 low and PH2 high by `.ic`.
- With l = 2 um delay inverters the gate's delay was 5.1 ns at ss and 100 C. With l = 1.5 um it is 4.2 ns, and the dead
  time stays at 1.4 ns or more.
- The phase generator's delay inverters and drivers were first kit cells; their 166 transistors cost more CPU than the
  rest of the core together. Single-finger inverters and NOR gates of the block's own leave 70, with the same edges.
- The clock gate's nor had CLKI on top of its pull-up stack, and each rising CLKI edge while disabled left the floating
  middle node up to 0.18 V above VDD for about 1.8 ns (109 % at ff_hot in the stress run, schematic core). The
  middle node is now driven by enable_bar's own inverter and the CLKI device sits next to the output. A first fix, an
  nmos pulling the middle node low while CLKI is high, left enable_bar 20 mV below VSS for 1.1 ns, and the reordered
  stack first let gated dip 1.4 mV below VSS for 1 ns until its hold-down was widened to 1 um. The gate's delay is
  2.42, 2.67 and 3.19 ns (ff_hot, tt, ss_cold) and its devices reach at most 100.0 % at ff_hot.
- A NOR stack node of the phase generator reached -1.57 V at ff_hot (phases block bench, default numerics) but stayed
  at +0.36 V with 5 ps steps and reltol 1e-4: trapezoidal steps of 0.2 to 1 ns ring on a node of a few fF that
  discharges in picoseconds, and the default chgtol of 10 fC exceeds its whole charge. The stress deck runs with
  xmu = 0.3, which held the node at +0.32 V for 7.5 % more CPU (trtol = 3 cost 72 % more). The same artefact sat on
  the clock gate's and the comparators' stacks.
- With accurate steps the long-channel delay inverters' outputs were pushed 0.3 V past VDD by their own fast input
  edges. Six delay stages are a minimum inverter into a 27 to 34 fF MIM. The NOR inputs were kicked to -0.44 V by a
  3.36 um inner pmos, now 1.68 um. The synchroniser's output NOR left its stack node floating at VDD at EN fall (2.07
  V), so CLEAR drives the outer pmos. RUN was kicked 40 mV over VDD at each clock edge through the extracted core's
  coupling; its driver is four times wider (about 20 mV). Non-overlap now ranges 0.59 ns (ff_hot_rc_low) to 1.62 ns
  (ss_cold_rc_high), and phases and gate draw about 29.9 uA at tt against their 30 uA.
- The synchroniser's master latches are bistable in the operating point; at ff_hot one cleared RUN at the start of
  the stress run and put 2.4 V across the EN inverter. `benches/staircase.inc` sets them by `.ic` for every regulated
  bench.
- Stress (one run, VIN stepped at 0.1 us, EN low from 10.4 to 11.9 us, 17.74 us, extracted core): 126.8 % at ff_hot,
  119.8 % at tt and 112.5 % at ss_cold, all at the bias start-up's injecting device (su to vbp, about 2.5 V as EN
  rises again). The comparators' strobe nand stack reaches 120.8 % at ff_hot, the clock gate's nor stack 104.8 %, and
  CLKI and RUN 101 %, 5 to 20 mV above 1.98 V for 1 to 2.5 ns. The high-voltage devices hold 98.2 % (the top diode
  well at 10.25 to 10.31 V) and the MIM units 87.9 %. A node held at VDD = 1.98 V read microvolts over the rating and
  merged every edge on it into one long excursion, so pair voltages are read to 1 mV.
- With the repaired bias (below), which starts 0.2 to 0.3 us later, the ss_cold stress run ended with the output at
  8.979 V, before it was back at 9 V after the EN restart, and gave no figure. The run is 0.6 us longer (18.34 us).
  The same runs gave 112.9 % at ff_hot (the comparators' strobe nand stacks) and 104.9 % at tt (a logic stack of the
  charge balance), extracted core with the mirrored comparators.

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

- With the bias and clock gate mended, the stress run's worst devices are the comparators' strobe nand stacks (124.0 %
  at ff_hot, 115.8 % at tt, schematic core) and the charge balance's logic stacks (108 to 116 % at ff_hot, 105.7 % at
  ss_cold). Both have the same cause: a stack node left floating at VSS when its upper devices turn off is kicked to
  -0.26 to -0.5 V by their channels until the next clock, and the nor pull-up stacks likewise above VDD. In a scratch
  whole-circuit run at ff_hot, RUN at the bottom of the strobe nand, two minimum pmos pulling its stack nodes up
  (gated by trackb and CLK), a minimum nmos on each nor's stack node and a 1.2 um strobe pmos held the comparator
  devices at 100.05 % with 0.65 to 1.5 ns of decision time. Moving the pins alone failed there (117.6 %), because CLKI
  and trackb fall within 0.1 ns of each other in the whole circuit, and a pull-up gated by RUN alone let n1 float to
  2.33 V. The scratch netlist behind that run gated the pull-ups by CLK and RUN, not by trackb.
- The repair as drawn: RUN at the bottom of the strobe nand, minimum pmos holding n1 (gated by CLK and by RUN) and n2
  (gated by RUN) at VDD, a minimum nmos on the stack node of every nor and a minimum pmos on that of every nand of the
  comparators and the charge balance, and a 1.2 um strobe pmos. With one pull-up on n1 (gated by CLK) n1 still floated
  while RUN was low and rose to 2.33 V. The drawn comparators then kept outp and outn at 107 % at ff_hot, because the
  output falling from its reset lifted its partner for 1.5 ns through their wiring; a shield between them took the
  coupling from 2.74 to 0.91 fF and the share only to 105.3 %. A minimum pmos equalizer between outp and outn, gated
  by the strobe and drawn as one device turned each way in each half, holds them (decision 1.43 to 1.56 ns at ss_cold
  and kickback 11.2 to 13.4 mV at ff_hot, comparator bench, schematic). Written as a single device, its unequal
  junctions gave the schematic comparator an offset large enough that it decided the same way every cycle at
  ss_cold. The stress run of the extracted core then gave 99.95 % at tt, 98.2 % at ss_cold and 105.5 % at ff_hot
  (scratch runs of the stress bench), where what is left are logic nets kicked by their neighbours' wiring for a
  little over the 1 ns edge allowance: LIML with 10.4 fF to the LIMH trunk and a minimum driver, and the charge
  balance's switch controls beside phase tracks.
- After that repair the ff_hot stress run's worst devices were logic nets held past a rail for a little over 1 ns by
  their neighbours' wiring. LIML fell below VSS for 1.24 ns, kicked through 10.5 fF by LIMH's slow fall (a minimum
  driver on 62 fF) while P1B fell. Each comparator's output now has a 3x driver, and the spine's trunks run in the
  order VDD, LIML, RUN, LIMH, PEN, so that the strongly driven RUN separates the limits (LIML to LIMH 1.81 fF). Putting
  PEN between the limits had left LIML beside CLKI (5.0 fF). The charge balance's switch controls (runb, hold, aoff,
  boff, czresetb, bleedb, notrip, aon, bon) and its nand are two to three times minimum, the output latch has a 2 um
  pmos stack, and supply tracks separate q from outp and qb from outn (3.65 to 0.63 fF), which moved the extracted
  flip points by about 0.75 mV to -1.5 to -0.5 mV. The strobe nand's RUN-gated pull-ups are 1 um and its RUN pmos
  2 um, since with RUN low the clock and trackb edges lifted strobeb and the stack past VDD for 1 to 1.1 ns. The
  stress run of the extracted core at ff_hot then gave 102.93 %, all of it in the first 1.3 ns, where the operating
  point leaves the limit latches half set (q and qb at 0.91 V) and outp reaches 2.038 V against the reset buffer's
  output as they resolve; from 2 ns on the worst is czreset at 101.77 % (30 mV below VSS for 1.2 to 1.9 ns) and
  strobeb at 101.62 % (lifted by trackb's minimum inverter through 3.0 fF while RUN is low). tt stayed at 99.95 %.
  The core is 15,629 um2 and corepull gives 0.536, 0.566 and 0.527 cycles.
- In steady regulation the integral state (CIB - VCM) held +1.7 mV at ss_cold, -24.4 mV at tt and -46.2 mV at
  ff_hot, while the decision fell at VINT - VCM of about -8 mV at every corner (7 V, code 8, mismatch sample 1,
  extracted core, scratch runs of the trim deck at each corner's temperature). The sawtooth of the state reached
  -49 mV at ff_hot against a lower limit 55 mV below VCM there. The Cz reset switch's channel charge, left on Cz in
  every phase 1, sets where the state sits: with minimum devices it moved up by about 23 mV at every corner (+22.7,
  +4.3 and -22.3 mV). The spread of about 45 mV between the corners follows the pump packet, not the switch. With the
  stack repair as well, minimum devices left ss_cold at +33.6 mV, 11 mV from its upper limit (45 mV at VDD = 1.62 V),
  and a 1.5 um switch puts the state at +17 to +19, -5.2 and -27.2 mV (ss_cold, tt, ff_hot, no mismatch, scratch runs
  of the extracted core), 26 to 28 mV from the nearer limit at each corner.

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
- At ff_hot_rc_low (ff, 1.98 V, 100 C, res and cap low) the buffer drew 101.5 uA against its 100 uA budget, because
  IBBUF follows the reference resistor (Crossings, below). Its second stage now runs at 8 times the bias diode (40 uA
  at tt), with a 4 um mirror and a 21.33 um output nmos so that x still sits at the diode voltage. Cutting the second
  stage and shrinking m6 alone lost 6 degrees of phase margin, because m6 was in strong inversion and its gm fell with
  its current. The buffer bench on the schematic (VTAP = 0.5 and 0.9 V) then gave 57.6 to 58.7 uA at tt and 88.0 uA
  at ff_hot_rc_low, the highest of the sign-off and crossing corners, phase margins of 64.0 to 76.0 degrees at every
  one of them, and settling within 0.65 ns of the old figures.
- A compensation divider of 0.5, 0.5 and 2.25 pF jumped to 93 % and sagged to 85 %, because the string's own
  capacitance loads the capacitor nodes. With 1.10, 1.00 and 4.30 pF, balanced with half of each section's string
  capacitance at its ends, the tap reaches 90 % of a VOUT step within 7 ns at every corner.
- A 4.5 MOhm string drew 2.49 uA at ss_cold and 9 V against its 2.5 uA budget. It is 4.7 MOhm (2.38 uA).
- A 4-to-16 decoder driving 16 tap switches (168 transistors) cost about 18 CPU seconds per simulated microsecond by
  itself. The tap selector is a binary tree of transmission gates (68 transistors), whose first level is the 16 tap
  switches.
- The buffer's loop can't be opened inside a cell whose feedback is wired within it, so the amplifier is its own
  subcircuit (`sprig_buffer_amp`) with the inverting input brought out, and the ac bench opens the loop there.

- At the EN restart of the stress run the bias start-up's injecting device (su to vbp) took 2.5 V at ff_hot (126.9 %,
  schematic core): the 16 um pull-up was switched at its own gate, and its 57 fF channel put its charge on su and
  drove it to -0.53 V. Its gate is now held at VSS behind a minimum switch, su ramps over about 0.15 us on 0.1 pF, the
  OTA mirror sits under a 5 V cascode (the forming channel had lifted IBOTA 20 to 40 mV past VDD), and the off
  switches on vbp, vbn and ok open through 130 ns filters. On the way, IBOTA still reached 1.999 V with the slow ramp
  alone, minimum-length enable inverters drove enb to -0.6 V, 65 ns filters let vbp creep 0.5 mV over VDD, and 50 fF
  on su let the cascode node reach 2.04 V. The bias now settles in 0.29, 0.28 and 0.45 us and BIASOK rises at 1.43,
  1.22 and 1.21 us (ff_hot, tt, ss_cold, biasstart bench), IBOTA within 0.5 % of its old value, and the bias devices
  reach at most 100.0 % in the stress run at ff_hot (schematic core). With 1 ns steps the bias bench showed 30 mV
  overshoots at the BIASOK trip that are gone at 50 ps.

## Drawn core

`layout/sprig_core.tcl` draws sprig_core in Magic from the kit's generators: a 5 by 5 array of MIM units (Cs on the
centre column with its centroid on the array's, Ci around it, Cz, the two phase 1 load units, Cr and a dummy), then
bands for the two limit comparators, the decision comparator, the OTA (input pair A A B B B B A A between shorted
dummies) and the switches and logic. SUM, MID, CIB and the floating plates keep an empty track on each side. `make
layout` gives 0 DRC errors (KLayout and Magic) and an LVS match.

- The extracted core gave no PEN within 5 cycles at tt: a phase track beside the floating Cs top plate coupled 2 fF
  more of P2E than of P2EB onto it, more charge than a 10 mV error gives. Empty tracks beside the integrator nets and
  the floating plates fixed it.
- The extracted core failed corepull at ss_cold while the schematic passed, because the decision comparator's wiring
  was uneven between its two sides. The StrongARM is mirrored, with its sampler and latch input on each side.
- The MIM unit's metal 5 vias broke the top plate's own contacts (36 Magic DRC errors); the vias sit on metal 4 tabs
  above each plate.
- The input pair's dummies with their gates on VSS were not dropped by LVS; they are shorted to the tail.
- corepull on the bias block tested the bias start-up rather than the core (VCM 0.4 V at 460 ns after the driven VCM
  came in), so the bench takes VCM, the limits and IBOTA from sources.
- With 100 fF held copies the integral state sat at -30 mV at ff_hot, and corepull failed there with VFB 10 mV above
  VIN; with 40 fF it was met at all three corners on the extracted core (0.52 to 0.55 cycles, `signoff sim
  signoff/core.toml corepull`).
- Later PEN no longer rose within 5 cycles at ff_hot on the extracted core. The extracted decision comparator had a
  built-in offset: VINT had to sit +5 to +15 mV (ss_cold), +20 to +30 mV (tt) and +35 to +45 mV (ff_hot) above VCM
  before PEN rose, against -5 to 0 mV on the schematic (a stepped source on one sampler in copies of the extracted
  netlist, reltol = 1e-4). Its wiring was uneven: outn 13.5 fF against 11.7 fF on outp, with track, trackb and set
  beside outn, and discp 5.2 fF against 3.9 fF. The widened RUN driver only made RUN's release edge faster, which took
  about 6 mV from the first integrator step, the margin by which the old driver had passed. The limit comparators
  were uneven in the same way. The schematic's 2.11 V spike came from one 0.23 ns solver step that took the whole
  decision and is gone with reltol = 1e-4.
- Each comparator is now drawn as a half and its mirror image about the tail, with a held capacitor, a latch-input
  nor, a set or reset buffer and a sampler on each side, the tail's two fingers one to each side, and every net on a
  fixed track with its partner's mirror image. outp and outn are 14.25 and 14.08 fF, discp and discn 4.47 and 4.48 fF,
  heldp and heldn 11.15 and 11.18 fF, and every coupling to a switching net matches its partner's within 0.06 fF. The
  set and reset buffers differ by 0.9 fF to the rails, because the set buffer's spare input is tied to VDD and the
  reset buffer's to RUN, which is high while the comparator decides. The extracted offsets are -1 to 0 mV for all
  three comparators at tt, ss_cold and ff_hot, corepull gives 0.529, 0.550 and 0.521 cycles (the second core's PEN
  stays under 16 mV), and the core is 13,593 um2.
- The stack repair (Integrator, OTA and comparator) adds six devices and the equalizer to each comparator, and a VSS
  track now runs between RUN and CLKI along each comparator band (20.6 fF between them before, 1.44 fF after; RUN's
  kick at each clock edge fell from about 38 to 21 mV in the stress run). Devices whose stack nodes sit on both rows
  with pins that do not overlap get a jumper placed between the rows' pins. outp and outn are 15.63 and 15.40 fF, and
  four couplings to switching nets differ from their partners' by 0.07 to 0.11 fF (outp to q 3.65 against outn to qb
  3.76 fF, from wiring stubs that cross the tracks at different heights). The extracted offsets stay within -1 to
  0 mV at tt, ss_cold and ff_hot. With the minimum Cz reset switch as well, the core is 14,879 um2 and corepull gives
  0.537, 0.571 and 0.527 cycles at tt, ss_cold and ff_hot (`signoff run signoff/core.toml`, extracted).
- On the way, metal 3 risers 0.5 um from the capacitor's bottom plate broke capm.2b_a, m3.3cd, met3.3d and capm.11 and
  shorted strobe to VSS in LVS (risers now stand 1.4 um off the plate), unevenly rounded via squares lost their via2
  cuts (centres are rounded to 0.01 um), and a first balanced version ran the comparator inputs beside CLKI (CIB to
  CLKI 4.1 fF) and RUN (VINT to RUN 4.35 fF), so the second core raised PEN at tt and a second one met the row a clock
  late (1.53 cycles). The inputs now run beside VDD and each other, with RUN next to CLKI.
- Magic adds about 77 fF between SUM and CIB and 14 fF between MID and VINT, which lowers k_i by about 1 % and k_p by
  about 12 %.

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

### Time step and the limit cycle

The regulated limit cycle depends on the time step. Scratch runs of the ripple deck on the schematic core (tt, 8 us
from the staircase, 2026-12-21) were compared at several step caps:

| step cap, options | gap pattern at 9 V | mean at 9 V | bound, two 2 us windows at 9 V | limit trips |
|---|---|---|---|---|
| 1 ns (every bench) | 3, 2, 4 and 5 mixed | 8.9973 V | 2.64 mV | one, at 4.78 us |
| 1 ns, chgtol = 0.1 fC | 2, 3 and 4 mixed | 8.9929 V | 6.71 mV | none |
| 1 ns, xmu = 0.3 | 1 to 5 mixed | 8.9962 V | 7.95 mV | none |
| 0.5 ns | 2 to 6 mixed | 8.9985 V | 4.14 mV | none |
| 0.25 ns | 2333 repeated with slips | 8.9999 V | 1.90 mV | none |
| 0.1 ns (6 us) | 3233 rotation | 8.9865 V | 2.08 mV | none |

The 1 ns cap leaves the limit cycle unconverged. Its upper-limit trip came with the integral state at +14 mV against
the +50 mV threshold, and one 0.3 ns step of the solver took in the samplers' opening, the strobe and the fall of P2E
together, so that trip is numerical. The default charge tolerance (10 fC) lets the step control ignore every node of a
few fF, and damping the trapezoidal rule (xmu) changes the loop itself. At 0.25 ns the means at 5, 7, 8 and 9 V were
4.9999, 6.9998, 7.9995 and 8.9999 V, within 3 mV of the 1 ns runs, and at 0.1 ns 13 to 14 mV lower at every
voltage. A 0.25 ns cap cost 122 against 90 CPU seconds for 3 us run side by side, and 0.1 ns about twice that.

Converged runs do not make the settled check easy either. At 8 V the loop locks into runs of pure three-clock cycles
for several microseconds, with a slip (2, 4) between them and the cycle means on a sawtooth of about +/-10 mV, so the
2 mV bound still took 3.4 mV with two 2 us windows at 0.25 ns and 4.8 mV at 0.1 ns. At 5, 7 and 9 V it took 1.6, 1.3
and 1.9 mV (0.25 ns).

With the repaired bias (below) the same 8 V ripple run at tt tripped the upper limit three times at 1 ns (0.68, 1.38
and 2.68 us) and moved the 0.25 us means over 7.95 to 8.09 V; at 0.25 ns it did not trip, and two 0.5 us windows held
the bound at 0.94 mV (schematic core, 5 us). The ripple and pull benches, whose rows read the limit cycle itself,
therefore run with a 0.25 ns cap (about 56 % more CPU a microsecond). With the mirrored comparators (below) the
regulated output starts 30 to 70 mV above its final mean and settles over about 3 us, while the integral state moves
from the staircase's zero to its steady value, so the pull at 3.0 us still failed the settled check at tt and ff_hot
(6.5 and 12.6 mV between two 0.5 us windows), and the 5 us ripple run failed its final window at ff_hot (halves 6.8
mV apart). With a 7 us ripple run and the pull at 4.5 us, ripple was met at ss_cold (89.0 mV) and ff_hot (133.8 mV) and
re-enable at ss_cold (1.34 cycles) and ff_hot (1.31 cycles), while tt still failed (a bound of 2.19 mV with 2.3 us
windows in the ripple run, 5.4 mV between the pull's two windows). The ripple run is now 10 us and the pull comes at
6.0 us, and tt is met too: ripple 100.7 mV, quiescent current 215.8 uA and re-enable 1.32 cycles, extracted core. Start-up, step, trim and stress keep the 1 ns cap, because the CPU
budget has no room for the finer step there, so their gap patterns and trip counts carry this numerical error, and
their means about 13 mV against the 0.1 ns runs.

### Set point and program step in long runs

The trim and step benches in the signoff run keep 2.4 us and 7.8 us runs at a 1 ns step cap, and stop at their
first unsettled run, so that the whole run fits the CPU budget. `make trim-long` and `make step-long` run the same
benches on the extracted core with 5 us trim runs, the steps 4 us after the start and a 0.25 ns step cap, and
simulate every run even after an unsettled one (2026-12-21, six cores beside a CI run, started from the working
tree of commit b4aeec0 before it was committed with only the pull deck's change and documents). Their
figures follow, settled or not. A run is unsettled where its windows failed the settled check of the signoff run.

The program step's settling time, from each of the four step instants:

| corner | settle0 to settle3 | worst | unsettled runs and the least bound |
|---|---|---|---|
| tt | 0.98, 0.64, 0.60, 0.56 us | 0.98 us | all four before the step (5.2 mV between two 0.6 us windows; the four runs are alike up to their steps) |
| ss_cold | 1.78, 1.45, 1.26, 1.58 us | 1.78 us | step0 (bound 3.04 mV with 1.2 us windows) |
| ff_hot | 0.43, 0.07, 0.36, 0.31 us | 0.43 us | all four (bound 4.55 to 4.58 mV before the step; step0's final window opens 2.68 us after it) |

Every step settles within 1.8 us against the 3 us row and no run tripped a limit, but no corner has all four runs
settled, so the row stays unmeasured. The set point after the 7 V, 27 C trim (mV at VOUT, limit trips of the four
runs, and the runs that failed the settled check):

| corner, sample | untrimmed | code | 5 V | 7 V | 9 V | trips | unsettled runs |
|---|---|---|---|---|---|---|---|
| tt, 1 | -47.7 | 10 | -13.2 | +5.0 | +22.7 | 0 | check7, check9 |
| tt, 2 | +70.5 | 5 | +13.6 | -13.7 | -41.0 | 0 | check5 |
| tt, 3 | -120.1 | 12 | -41.4 | -10.5 | +23.8 | 0 | check9, trim7 |
| tt, 4 | +98.3 | 4 | +17.8 | -20.1 | -55.0 | 0 | check9, trim7 |
| ss_cold, 1 | -75.4 | 11 | +9.5 | +36.9 | +63.6 | 0 | trim7 |
| ss_cold, 2 | +40.2 | 7 | +63.6 | +53.2 | +47.2 | 0 | check5, check7 |
| ss_cold, 3 | -144.1 | 13 | -26.2 | +14.7 | +63.3 | 1 | check7, trim7 |
| ss_cold, 4 | +72.5 | 5 | +45.1 | +15.3 | -7.8 | 0 | none |
| ff_hot, 1 | -36.9 | 9 | -37.7 | -28.1 | -20.9 | 0 | check5 |
| ff_hot, 2 | +82.7 | 5 | +8.9 | -17.5 | -43.3 | 0 | check7, check9 |
| ff_hot, 3 | -115.3 | 12 | -50.5 | -17.9 | +18.6 | 0 | check9, trim7 |
| ff_hot, 4 | +105.8 | 4 | +9.7 | -28.0 | -61.7 | 0 | none |

`make trim-long` on commit 4238e4b (2026-12-21, with the trim decks at one ngspice thread) gave the same figures,
sample by sample, and the same two samples settled in all four runs; the datasheet's set-point plot is drawn from
it. Every trimmed error of these samples lies within the +/-100 mV rows, from -61.7 to +63.6 mV, but the row fails
at 5 V at ss_cold on a mismatch sample whose error at 7 V needs more than the top trim code. The +/-50 mV stretch
rows are missed at 9 V in four samples, at 5 V in one sample each at ss_cold and ff_hot, and at 7 V in one at
ss_cold, where the drift from 27 C adds to the offset left after a ratio trim.
Only two samples (ss_cold 4 and ff_hot 4) had all four runs settled, so the rows stay unmeasured. The one limit trip
(ss_cold sample 3) came in an unsettled run; the state sits 26 mV from the upper limit at ss_cold without mismatch
(Integrator, OTA and comparator), and this sample's offsets take more of that. The long runs cost about 55 CPU
seconds a simulated microsecond on the shared cores, about 13,000 CPU seconds for the trim bench and 6,500 for the
step bench.

### Start-up over the VIN range

`make startup-range` (the start-up bench at VIN = 0.5 and 0.9 V, extracted core, run on the commit before the bias
and clock gate repairs, 2026-12-21) gave:

| corner | VIN | settle time from EN | error | PEN high from RUN to 0.5 V below the set point |
|---|---|---|---|---|
| tt | 0.5 V | 5.23 us | -50.1 mV | 100 % |
| tt | 0.9 V | 9.63 us | -47.3 mV | 100 % of 145 decisions |
| ss_cold | 0.5 V | 7.13 us | -62.8 mV | 100 % |
| ss_cold | 0.9 V | not measured: VOUT still rising at 18 us (9.025 V) | | 100 % of 272 decisions |
| ff_hot | 0.5 V | 4.43 us | -55.2 mV | 100 % |
| ff_hot | 0.9 V | not measured: the final window's bound is 6.3 mV | | 100 % of 98 decisions |

The two 0.9 V figures that the bench did not print were read from the runs' waveforms (PEN sampled 10 ns after each
rising clock edge from RUN to the crossing 0.5 V below 9 V). At ss_cold and 0.9 V the pump climbs 0.3 V a
microsecond at the end, so the start-up takes about 18.5 us against the 20 us of the function row.

### Stress at the absolute maximum VIN

`make stress-092` (the stress bench with VIN stepped from 0.5 to 0.92 V, 19.7 us, extracted core, 2026-12-21, on a commit before the bias, clock gate and comparator layout repairs)
gave a worst share of 119.8 % at tt, 112.5 % at ss_cold and 126.8 % at ff_hot, each at the bias start-up's injecting
device (su to vbp) as EN rises again, as at 0.9 V. The high-voltage devices reach 100.0 % at tt, 99.7 % at ss_cold and
99.4 % at ff_hot (the top diode's well against the substrate), the MIM units 84.5, 83.6 and 89.4 %, and VOUT peaks at
9.37, 9.26 and 9.40 V. So 0.92 V leaves no margin on the 10.5 V junction rating, which is why it is the absolute
maximum.

### Error budget

`make error-budget` (2026-12-21, on a commit before the bias, clock gate and comparator layout repairs) printed, in mV at 9 V after the 7 V trim: offset 43.0 (scint bench, tt, 20 mismatch
samples from seed 1: mean -2.64 mV and sigma 4.13 mV at VFB, taken as the mean's size plus three sigma, times ten and
2/7), ratio 18.1 (divider bench, tt, 0.402 % a code), ripple 49.6 (half the spread of the peak-to-peak, 109 to 208
mV, over the ripple runs at the three corners) and drift 0.0 (the spread of the ripple runs' mean errors, -67.2 to
-51.4 mV, less the ripple term), 110.7 in all, over the +/-100 mV limit. The block benches are schematic and the
ripple runs simulate the extracted core; the ripple runs failed the settled check, so the last two terms come from
unsettled means. The offset at VFB (4.13 mV sigma) is over the charge balance's 3 mV budget, and it is the largest
term.

## Model, READY and its flow

### Loop model and its parameters

The model (model/sprig_model.sv) steps once a clock period. The step bench measures its parameters at each corner
in three block runs of the same netlists as its transistor runs: four pumps with their clock gates, two pumping
every cycle and two one cycle in three, into outputs held at 6 and 9 V (0.8 us, 0.25 ns cap), three dividers with their buffers and bias at 5, 9 and
8 V with a 100 mV step at 8 V (120 ns, 0.1 ns cap), and the extracted core with its phases, bias and clock gate
through a schedule of errors (3.6 us, 1 ns cap). Together they simulate 4.52 us a corner and cost 114 to 164 CPU
seconds, most of it the core. The parameters at the three corners (`signoff sim signoff/sprig.toml step`, extracted
core, 2026-12-21):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOC | 23.86 V | 19.18 V | 28.75 V |
| ROUT | 488.9 kOhm | 541.2 kOhm | 452.4 kOhm |
| VOCIDLE | 24.59 V | 19.78 V | 29.73 V |
| ROUTIDLE | 472.6 kOhm | 530.4 kOhm | 431.1 kOhm |
| TPACKET | 34.2 ns | 34.3 ns | 34.4 ns |
| RATIO | 0.099994 | 0.099999 | 0.099988 |
| RDIV | 4.70 MOhm | 3.78 MOhm | 5.77 MOhm |
| TAUFB | 4.0 ns | 6.4 ns | 4.5 ns |
| KI | 0.180 | 0.176 | 0.181 |
| KP | 2.81 | 2.71 | 2.77 |
| OFFSET | 6.06 mV | 5.53 mV | 5.24 mV |
| VTH | 10.2 mV | 32.3 mV | -1.0 mV |
| LIMH, LIML | 49.8, -46.3 mV | 44.0, -44.9 mV | 53.9, -54.2 mV |
| BLEED | 0.199 | 0.194 | 0.185 |
| DELAY | 2.5 ns | 4.5 ns | 1.8 ns |

- The core run first read the charge balance's offset about 20 % low with the default charge tolerance. It runs with
  chgtol = 1e-16, which costs 1.7 times as much.
- The threshold VTH lumps the decision comparator's offset and the Cz reset's charge, and it moves from -1 to +32 mV
  across the corners. An open ramp through it would need 60 cycles or more, so the core run reads u_i in phase 1
  and sets the next cycle's error so that each decision sees a trial value, halving the step from 32 to 0.3 mV.
- KI and KP are 10 % under the capacitor ratios (0.2 and 3), and 19 to 25 % of a step of the error reaches u_i one
  cycle late, while VCM recovers from the charge balance's kick. The model takes the steady sum.
- OFFSET is 5.2 to 6.1 mV at VFB, twice the charge balance's 3 mV budget, and it is what puts the untrimmed output
  about 50 mV low. The regulated state it implies, VTH - KP OFFSET, is -7, +17 and -15 mV at tt, ss_cold and ff_hot,
  against -5, +19 and -28 mV in scratch runs of the trim deck.
- DELAY is 4.5 ns at ss_cold from CLKI to PEN with the clock gate's latch as load. The packet still comes in the
  low half of the clock, 34 ns after the edge, so the loop delay stays one cycle.

The model with these parameters gives an untrimmed error at 7 V of -56.3, -49.4 and -49.2 mV (tt, ss_cold, ff_hot;
the transistors' start-up run gave -52.1 mV at tt), and after its own 7 V trim (code 10 at every corner) settles
from a settled 5 V to within 100 mV of 9 V in 4.38, 8.28 and 3.33 us, peaking at 9.20, 9.12 and 9.32 V (scratch
runs of the committed model on the parameters of the long step runs below).

- A packet after idle cycles is 8 to 10 % larger at 7.8 V than a cycle of continuous pumping (VOCIDLE and ROUTIDLE,
  from the pumps that run one cycle in three), because the stages recover while the clock is gated. With the
  continuous figures alone the model pumped every 2.85, 2.32 and 4.12 clocks at tt, ss_cold and ff_hot, where the
  transistors' step runs pumped every 3.06, 2.65 and 4.42 clocks before their steps; with the packet after idle
  cycles it pumps every 3.09, 2.16 and 4.55 clocks, with a ripple of 109, 75 and 162 mV against the transistors'
  100, 84 and 157 mV (same runs, 1 to 3.9 us).

The model's limit cycle wanders as the circuit's does. A 60 us run at 7.8 V with the nominal parameters gave 2 us
means from +4 to +11 mV above 7.8 V with no trend, and its step runs, as long as the transistors', failed the
settled check on their partial-period bound (2.3 to 2.9 mV). The model's step runs therefore start 4 us (80 clock
periods) earlier and run 12 us after the step, at the same clock phase as the transistors' steps. In the CI run of
commit e283924 they passed the check at ss_cold and still failed it at tt and ff_hot (partial-period bounds of 2.2
to 2.6 mV, and at tt a final window whose halves differed by 6.8 mV), so the model's program-step figures there
are printed as comments, as the transistors' are.

### Model against the transistors on the program step

`make step-long` (every transistor run at a 0.25 ns cap, steps 4 us after the start, 2026-12-21, the block runs and
the model in the same bench) gave, in us, the settle time from each of the four instants:

| corner | transistors | mean | model, continuous packet | mean | model, with the packet after idle cycles | mean |
|---|---|---|---|---|---|---|
| tt | 0.98, 0.64, 0.60, 0.56 | 0.695 | 0.48, 0.43, 0.40, 0.36 | 0.419 | 0.83, 0.28, 0.05, 0.01 | 0.294 |
| ss_cold | 1.78, 1.45, 1.26, 1.58 | 1.516 | 1.08, 1.38, 1.36, 1.23 | 1.265 | 0.93, 1.33, 1.31, 1.28 | 1.215 |
| ff_hot | 0.43, 0.07, 0.36, 0.31 | 0.293 | 0.03, 0.28, 0.21, 0.16 | 0.171 | 0.03, 0.18, 0.01, 0.26 | 0.121 |

Every transistor run there fails the settled check (4, 2 and 15 of the checks at tt, ss_cold and ff_hot), so the
row has no figure. The model's means differ from the transistors' by 40, 17 and 42 % with the continuous packet and
by 58, 19.9 and 59 % with the packet after idle cycles (tt, ss_cold, ff_hot), against the row's 20 %. Three changes
to the model were tried on the same parameters and step instants:

| attempt | change | model means, tt / ss_cold / ff_hot |
|---|---|---|
| 1 | the share of KI that reaches u_i one cycle late (0.19 at tt, 0.24 at ff_hot, from the core run) | no settle time moved at tt or ff_hot (four instants 12.5 ns apart from 2 us), ss_cold not run |
| 2 | the fall of VINT - MID with u_i (-0.25 of u_i at tt, -0.12 at ff_hot) in the decision, with 1 and the packet after idle cycles | 0.307 / 1.240 / 0.171 |
| 3 | the packet after idle cycles | 0.294 / 1.215 / 0.121 |

The third is kept, because it brings the model's limit cycle to the transistors' (above); the first two gave no
steady gain and are not in the model. The cause of the spread is the figure itself: the overshoot after the step,
averaged from 0.2 to 1.2 us, is 16 to 29 mV at tt, 43 to 45 mV at ss_cold and 4 to 16 mV at ff_hot on the
transistors, and 16 to 26, 29 to 49 and 7 to 17 mV on the model. These tails sit at the 30 mV band, so whether one
regulation cycle's mean crosses it decides the settle time, and a few mV of wander move it by a regulation cycle or
more.

### Planted faults of the model and of READY

- The model's fault (tests/faults/transposed_divider_base.patch) draws the string resistor under the lowest tap
  485.554 um long in place of 458.554 um. The divider bench at tt gave a ratio 5.1 % high at code 8 and 0.10241 at
  code 15, so even the highest code leaves 9 V at 8.79 V. In the step bench at tt on a patched copy the divider's
  block run gave RATIO = 0.1051, the model's own trim went to code 15 with -394.8 mV untrimmed, and its full-scale
  step ended outside the 100 mV band (peak 8.92 V), so fullscale_model printed no figure. A first choice, stage 10's
  three units drawn at the single-unit size, cut the pump's current into 9 V only from 23.1 to 17.9 uA (pump bench,
  ss_cold_rc_high), too little to fail the row with certainty.
- READY's fault (tests/faults/late_idle_stop.patch) tests the registered count of idle cycles where its next value
  is meant, so READY falls on the 17th idle cycle. The testbench gave two failures in the downward step, and none on
  the clean RTL.

### READY and its flow

- sky130_fd_sc_hd has no falling-edge register with an asynchronous set, so the frame's spoiled flag became a
  rising-edge dfstp_1 clocked through an inverter, and the clock tree skips that one-sink net (CTS-0041). It is
  still timed on its real clock path.
- EN is asynchronous to CLK. Its clear is bounded by a 10 ns maximum delay and its removal check is false, while
  its release reaches the logic through two flops. The worst setup slack at both corners is that bounded clear into
  the spoiled flag, and the worst hold is the release chain (0.12 ns at the fast corner).
- The slow corner is ss at -40 C and 1.60 V, slower than ss at 100 C for these cells, and the fast one ff at -40 C
  and 1.95 V, which left less hold slack than ff at 100 C. With the 5 % derate the flow gave setup slacks of 9.34
  and 9.79 ns, hold slacks of 0.53 and 0.12 ns and no routed violation (`signoff sim signoff/sprig.toml flow`,
  2026-12-22, 25 registers and 98 cells after synthesis, about three minutes).

### Output noise

ngspice has no periodic noise analysis, so the datasheet's noise is a `.noise` estimate of the feedback path alone
(benches/noise.sp under benches/noise.toml, divider at code 8, buffer and bias, VOUT held at 8 V, tt, schematic).
It runs under the sparse solver, because the whole circuit's KLU option breaks `.noise`. The buffer's output
carried 378.7 uV rms from 1 kHz to 100 MHz, 93.9 nV/rtHz at 100 kHz and 30.5 nV/rtHz at 10 MHz (`signoff sim
benches/noise.toml noise`, 2026-12-21). Ten times it, 3.8 mV rms, bounds the output's random noise, because the
charge balance folds all of it into the loop's band.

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
- The staircase started the integral state at zero, while regulation holds it at +19, -5 and -28 mV across Ci at
  ss_cold, tt and ff_hot (1.5 um Cz reset switch, 7 V, scratch runs of the extracted core). Each 10 mV of difference
  moves the output by about 33 mV, and it decays with k_p/k_i, about 15 cycles, so the output began 30 to 90 mV off
  its mean and settled over 2 to 3 us. The staircase now starts the state on a fit in VDD, which tells the three
  sign-off corners apart. In scratch runs of the trim deck (7 V, 1 ns step cap, 3 us, no mismatch) the tt run then
  passed the settled check from 2.0 us on and the ss_cold run from 3.0 us (a bound of 2.21 mV at 2.4 us), against
  neither within 3 us from the old start, while ff_hot still failed at 3 us (7.98 mV). The operating point leaves
  the limit latches high in some runs, and that first cycle holds Ci and moves the state by up to 40 mV as it lets
  go. An `.ic` on the latches' q nodes can't name them in both views (xhigh.q in the schematic, xhigh_q in the
  extracted core), and the warning for the missing name voids a signoff run, so the latches are left to the
  operating point.
- With the repaired comparators PEN falls up to 5.5 ns after the rising clock edge at ss_cold, and the pull, started
  10.5 ns after the edge, came 4.8 ns after the fall, short of the pull's 5 ns precondition. The pull deck now looks
  for the fall 13.5 ns after each edge and pulls 2 ns later.
- `save` in a control block is lost at `reset`, so the step bench's four runs wrote every node (320 MB each). Each run
  now saves its four vectors again.
- Vectors made with `let` in an ngspice control block are lost at the next analysis, so values carried between the
  runs of one deck are kept in `set` variables.

## Run time

Each run's CPU time is the kernel's count for its ngspice process, which the control blocks print through `python3 -m
sprig.cputime --ngspice`; `python3 -m sprig.cputime` adds them up over a signoff run's folders and prints the total,
and `.ci/run` prints the sum over both configurations. Plain block decks without a control block are timed by the
wall clock of their folder. The whole signoff run may cost at most 9,000 CPU seconds so that CI lands on two cores.

The first cut spent 155 time points a clock cycle, 100 of them from the 0.5 ns print step that capped the time
step. With a 1 ns cap (every whole-circuit transient now) a ripple run at tt took 4,686 points and 27,143 Newton
iterations in 2 us (about 117 points a cycle: one a nanosecond between the clock edges, and some 38 in the 4.5 ns
after each edge), and device evaluation took 73 of its 93 s. Solver options were tried on that run before anything
went into every bench:

| option | CPU | cycle means and ripple against the 1 ns cap alone |
|---|---|---|
| bypass = 1 | 8 % less | cycle means moved by up to 17 mV, ripple 126 against 127 mV |
| reltol = 2e-3 | 16 % less | ripple 314 against 127 mV, rejected |
| gear | more than twice as slow | stopped |
| abstol = 1e-10, vntol = 1e-5 | 2 % fewer iterations | not kept |

None was kept. The bench lengths are set by the events and windows that each needs: stress one run of 18 us for
both its events, the step bench a command bench that takes the regulation period from its first run and stops at the
first unsettled run (7.3 us a run), trim 2.4 us a run and stopping at its first unsettled run, start-up 18 us, ripple
10 us and pull about 6.5 us (both at 0.25 ns steps). Three attempts at the 9,000 s ceiling are recorded here: the 1 ns step cap, the solver options
above, and the shorter and fail-fast runs.

A whole `signoff run signoff/sprig.toml` of the extracted core with -j 6 on the 8-core machine, before the trim and
step benches stopped at their first unsettled run and with its stress run stopped, took 11,569 CPU seconds: step
4,424 s (four runs a corner), trim 3,022 s (23 of its runs), start-up 2,592 s, ripple 987 s, pull 426 s and the
block benches 92 s. Runs with six to ten others beside them cost 57 to 82 CPU seconds a simulated microsecond
(extracted core), against about 46 with four beside them, so the total depends on the machine's load.

`.ci/run` on a clean clone (2026-12-21, 8 cores, the benches as they stand) took 13,141 CPU seconds and 2,213 s of
wall time: start-up 3,592 s (three runs of 18 us), stress about 3,700 s (three of 17.7 us), trim 2,332 s (each
sample stopped at its 2.4 us trim run), step about 1,650 s (each corner stopped at its first 7.8 us run), ripple
1,147 s, pull 446 s, the core's configuration 159 s and the block benches under 80 s. That is 4,141 s over the
budget on that machine.

`.ci/run` under `taskset -c 0,1` on a clean clone (2026-12-21, commit 1c2410a, which differs from the eight-core run
above only in the staircase's latch `.ic` and these notes; `signoff` then takes two cores) took 6,309 CPU seconds
and 55 minutes of wall time, inside the 9,000 s budget and the 120 minutes of a two-core landing:

| bench | CPU seconds, tt / ss_cold / ff_hot | simulated us a run | CPU s a simulated us |
|---|---|---|---|
| start-up | 593 / 648 / 486 | 18.0 | 27 to 36 |
| stress | 483 / 525 / 476 | 17.74 | 27 to 30 |
| step (first run of each corner) | 299 / 399 / 338 | 7.8 | 38 to 51 |
| trim (first run of each sample) | 389 / 310 / 388 (four samples each) | 2.4 | 27 to 47 |
| ripple | 214 / 221 / 152 | 5.0 | 30 to 44 |
| pull | 101 / 83 / 62 | 1.9 to 2.0 | 31 to 52 |
| block benches and the core's configuration | 144 in all | | |

The same benches had cost 13,141 CPU seconds in the eight-core run above (about 66 against 40 CPU seconds a simulated
microsecond), so the total that `.ci/run` prints depends on the machine and its load. The ripple and pull benches
have since moved to 0.25 ns steps and 7 us runs. The last `.ci/run` on a clean clone of commit 1657466 (2026-12-21, eight cores) took 8,047 CPU
seconds and 21 minutes of wall time: start-up 1,791, stress 1,840 (18.34 us a run), ripple 1,347 (64 CPU s a
simulated us at 0.25 ns), pull 1,002, step 983, trim 968, the block benches 45 and the core's configuration 72. 

The ripple run then grew to 10 us and the pull to about 6.5 us, so that tt settles too. The last `.ci/run` on a clean
clone of commit f3d641c (2026-12-21, eight cores) took 9,486 CPU seconds and 26 minutes: start-up 2,113 (37 to 41
CPU s a simulated us), stress 2,305 (40 to 43), ripple 1,666 (51 to 58), pull 1,061 (49 to 60), trim 1,301, step
882, the block benches 42 and the core's configuration 116. That is 486 s over the budget, although start-up, stress
and trim were the same benches as in the run before and cost 18 to 35 % more, so the total follows the load of the
machine as much as the benches. Neither run was repeated on two cores; adding the ripple and pull benches' growth at
the eight-core rates (about 1,800 CPU seconds) to the two-core run gives about 8,100 CPU seconds and 70 minutes
there, an estimate. The budget stands in `signoff/pending` with these figures.

A `.ci/run` on a clean clone of commit 67103de (2026-12-21, eight cores shared with two scratch runs) printed 11,594
CPU seconds for the whole circuit's benches, 41 to 55 CPU s a simulated microsecond. Its deck benches were voided by an
`.ic` warning (Benches and simulation) but simulated in full. The last `.ci/run` under `taskset -c 0,1` on a clean clone of commit b4aeec0 (2026-12-21, two cores, the other six running `make trim-long` and `make step-long`) took 9,406 CPU seconds and 83 minutes of wall time: startup 1,767, stress 2,284, ripple 1,574, pull 1,064, step 1,425, trim 1,143, the block benches 43 and the core's configuration 107. That is over the 9,000 s budget.

The model, its block runs, READY's bench and flow and the two planted faults that came with them were then added.
The trim and step decks now set one ngspice thread, as the deck benches do through the configuration. A `.ci/run`
on a clean clone of commit e283924 (2026-12-21, eight cores, nothing else running) took 7,127 CPU seconds and 1,574
s of wall time: start-up 1,234, stress 1,326, step 1,317 (the block runs 4.52 us and 114 to 164 CPU seconds a
corner), ripple 933, pull 616, trim 600, the flow 78 (wall clock), the other block benches under 40, the core's
configuration 48, and the planted faults' reruns 940, of which the divider fault's step bench at three corners took
925. The whole-circuit runs cost 19 to 33 CPU seconds a simulated microsecond there, against 27 to 52 in the
two-core run before, with the machine otherwise idle. `.ci/run` now also counts the faults' reruns and prints the
simulated microseconds: 277.2 in all, the block runs and the 0.25 ns runs counted like the rest. A `.ci/run` under
`taskset -c 0,1` on a clean clone of commit 4238e4b (which differs from e283924 only in its documents and the step
bench's unused list of instants; `make trim-long` ran on the other six cores for its first 25 minutes) took 7,168
CPU seconds and 4,252 s (71 minutes) of wall time, with the same table of figures: start-up 1,070, stress 1,186,
step 1,373, ripple 987, pull 596, trim 697, the flow 76, the core's configuration 70, and the faults' reruns 1,078,
the divider fault's step bench alone 1,048 on one core for 15 minutes at the end.

## Crossings

The sign-off corners pair the slow process with the lowest supplies and the fast process with the highest. The
specification's ranges also allow the opposite pairings, and the kit's passives move apart from the transistors, so
every block bench was run once more, outside CI, at the four corners of `benches/crossings.toml` (`make crossings`,
on a commit before the bias, clock gate and comparator layout repairs). Each of them differs from ss_cold or ff_hot
in one respect.

| corner | process | VDD | VDDIO | temperature | res and cap |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 3.6 V | -30 C | low |
| ff_hot_lv | ff | 1.62 V | 3.0 V | 100 C | high |
| ss_cold_rc_high | ss | 1.62 V | 3.0 V | -30 C | high |
| ff_hot_rc_low | ff | 1.98 V | 3.6 V | 100 C | low |

Every figure in the table comes from `signoff sim benches/crossings.toml` on the schematic, with the bench and corner
of its row. Budgets are those of the Blocks table in SPRIG architecture. Every block worked at every crossing, and the
rows judged there with the specification's limits (buffer_pm, ota_pm_phase1, ota_pm_phase2 and bias_startup) were
met. Three budgets were missed. Offsets are taken without mismatch. The buffer's phase margins are at VTAP = 0.5 and
0.9 V, its other figures at 0.5 V, where it draws most.

| bench | corner | figures | budget |
|---|---|---|---|
| pump | ss_cold_hv | 31.1 uA at 9 V, packet 72.9 mV at 8 V, top node 10.39 V at 9 V | met |
| pump | ff_hot_lv | 28.7 uA, 80.9 mV, 10.04 V | met |
| pump | ss_cold_rc_high | 23.1 uA, 57.7 mV, 10.28 V | met |
| pump | ff_hot_rc_low | 36.3 uA, 89.4 mV, 10.15 V | met |
| clkgate | ss_cold_hv | CLK to PH1 2.40 ns, dead time 1.42 ns | met |
| clkgate | ff_hot_lv | 2.98 ns, 1.91 ns | met |
| clkgate | ss_cold_rc_high | 3.21 ns, 1.83 ns | met |
| clkgate | ff_hot_rc_low | 2.40 ns, 1.55 ns | met |
| comp | ss_cold_hv | decision 0.79 ns, offset 0.03 mV (the ramp's step is 0.1 mV), kickback 3.2 mV | met |
| comp | ff_hot_lv | 0.91 ns, 0.03 mV, 9.7 mV | met |
| comp | ss_cold_rc_high | 1.37 ns, 0.03 mV, 1.4 mV | met |
| comp | ff_hot_rc_low | 0.62 ns, 0.03 mV, 13.9 mV | met |
| scint | ss_cold_hv | k_i 0.198, k_p 3.49, offset at VFB 0.51 mV, limits +52.6 and -33.0 mV | met |
| scint | ff_hot_lv | 0.205, 3.38, 0.43 mV, +50.5 and -40.3 mV | met |
| scint | ss_cold_rc_high | 0.212, 3.39, 0.58 mV, +53.4 and -32.6 mV | met |
| scint | ff_hot_rc_low | 0.206, 3.51, 0.56 mV, +51.2 and -40.9 mV | met |
| divider | ss_cold_hv | ratio at code 8 +4 ppm, trim step 0.411 %, 2.38 uA at 9 V, 90 % of a step in 1.85 ns | met |
| divider | ff_hot_lv | -61 ppm, 0.393 %, 1.56 uA, 2.55 ns | met |
| divider | ss_cold_rc_high | -5 ppm, 0.406 %, 1.78 uA, 7.05 ns | met |
| divider | ff_hot_rc_low | -37 ppm, 0.398 %, 2.08 uA, 1.85 ns | met |
| phases | ss_cold_hv | non-overlap 0.85 ns, early phases 0.82 ns ahead, CLK to phase 1 2.51 ns, 21.6 uA | met |
| phases | ff_hot_lv | 0.92 ns, 1.05 ns, 2.97 ns, 22.0 uA | met |
| phases | ss_cold_rc_high | 1.62 ns, 1.40 ns, 4.64 ns, 19.3 uA | met |
| phases | ff_hot_rc_low | 0.57 ns, 0.68 ns, 1.97 ns, 28.3 uA | met |
| buffer | ss_cold_hv | phase margin 66.6 and 66.7 deg, crossover 72.5 MHz, 76.3 uA, settles in 9.6 ns | met |
| buffer | ff_hot_lv | 67.4 and 67.9 deg, 38.7 MHz, 63.6 uA, 13.8 ns | met |
| buffer | ss_cold_rc_high | 72.8 and 74.8 deg, 39.8 MHz, 45.0 uA, 13.3 ns | met |
| buffer | ff_hot_rc_low | 62.7 and 62.4 deg, 64.8 MHz, 101.5 uA, 12.6 ns | missed, 101.5 uA against 100 uA (100.0 uA at 0.9 V); 88.0 uA with the smaller second stage (above) |
| ota | ss_cold_hv | phase margin 67.1 deg in phase 1 and 91.1 deg in phase 2, phase 2 crossover 52.3 MHz, 73.5 uA | met |
| ota | ff_hot_lv | 73.7 and 92.3 deg, 28.3 MHz, 61.6 uA | missed, crossover 28.3 MHz against 50 MHz |
| ota | ss_cold_rc_high | 70.9 and 115.9 deg, 36.6 MHz, 45.1 uA | missed, crossover 36.6 MHz against 50 MHz |
| ota | ff_hot_rc_low | 68.9 and 89.1 deg, 50.3 MHz, 94.7 uA | missed, 94.7 uA against 80 uA |
| biasstart | ss_cold_hv | settles in 0.058 us, BIASOK 0.92 us after the supplies, IBOTA 11.5 uA, 35.5 uA from VDD, VCM 0.985 V | met |
| biasstart | ff_hot_lv | 0.094 us, 1.12 us, 9.1 uA, 26.4 uA, 0.804 V | met |
| biasstart | ss_cold_rc_high | 0.134 us, 1.47 us, 7.3 uA, 22.3 uA, 0.809 V | met |
| biasstart | ff_hot_rc_low | 0.054 us, 0.73 us, 13.8 uA, 40.7 uA, 0.981 V | met |

The two current misses at ff_hot_rc_low have one cause. The reference current is set by a res_high_po resistor, so
IBOTA follows the resistor corner, from 9.8 uA at ff_hot (biasstart bench, scratch run of the same deck, schematic)
to 13.8 uA at ff_hot_rc_low, and the OTA and the buffer mirror it. The specification holds the quiescent current at
the typical corner only, so no row fails, but both blocks were over their budgets there. The buffer has since been
resized (Bias, buffer and divider) and holds 88.0 uA there, while the OTA is unchanged.

The OTA's phase 2 crossover misses its 50 MHz budget at the sign-off corners too: 38.2 MHz at tt, 63.8 MHz at ss_cold
and 32.3 MHz at ff_hot (ota bench, scratch runs with the same cells, schematic). Low VDD at ff_hot_lv and the low
reference current at ss_cold_rc_high take it lower still. The phase margins keep at least 7 degrees of room in phase 1.

The top pump node reaches 10.39 V at ss_cold_hv with VOUT held at 9 V, the highest of any corner (10.27 V at ss_cold
and 10.16 V at ff_hot, pump bench, scratch runs, schematic). That leaves 0.11 V of overshoot against the 10.5 V
rating, where the design counts on about 0.25 V. The stress bench runs at the sign-off corners only and does not
cover this crossing.

The clock gate has no kit passive, so its runs at ss_cold_rc_high and ff_hot_rc_low repeat ss_cold and ff_hot
exactly. The integrator bench biases its OTA from an ideal 10 uA source and takes its references from plain
resistors, so its figures follow the MIM corner but not the resistor corner. The mismatch budgets (the comparator's
5 mV sigma and the charge balance's 3 mV) need sampled runs, which were not made at the crossings. No deck fixes its
own supplies, and every bench ran at every crossing. In the scratch runs at the sign-off corners the phase generator
drew 30.5 uA at ff_hot (phases bench, schematic), just over its 30 uA budget. `make crossings` takes 390 to 440 s
with two runs at a time, of which the integrator bench's four corners take 230 s.

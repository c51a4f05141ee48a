Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault below was shown by a
worked case. The table keeps the case, its severity, what was changed and the test or run that covers it. A row
whose part is not built yet names the entry of ``signoff/pending`` that stands for it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At VIN = 0.9 V the compensation divider's top MIM capacitor carries 8.1 V against its 5.0 V rating.
     - blocker
     - The top capacitor is two MIM units in series, their middle tied to the string node at 0.55 VOUT
       (``sprig_divider``, about 4.05 V each at 9 V).
     - ``stress`` row: its device list holds every MIM of the divider.
   * - R2
     - A full-scale step winds the integral state to the OTA's clamp, and the pump then runs 7 to 13 packets past
       the target, so the top pump node passes 10.5 V.
     - blocker
     - Two clocked comparators in ``sprig_core`` compare the Ci/Cz node (VCM + u_i) with VCM +/- 50 mV on every
       decision, and ``sprig_scint`` shorts Ci in the phase 1 that follows, so the integral state is reset as soon
       as it leaves +/-50 mV.
     - ``stress`` row (0.5 to 0.9 V step from a settled 5 V); the block bench ``scint`` shows the reset. The step
       bench prints the model's peak VOUT through the full-scale step (``step.model_fullscale_peak_v``), with the
       model's limit acting as the circuit's.
   * - R3
     - EN rising (or a supply ramp) lets the comparator and clock gate run while the bias starts, so the pump climbs
       on an invalid VFB.
     - major
     - PEN is held low and the integrator reset (RUN low) until EN has passed two flip-flops and BIASOK is high
       (``sprig_phases``); BIASOK rises about 1 us after the bias current settles.
     - ``stress`` row (EN low for 1 us at VIN = 0.9 V); ``startup`` bench with ramped supplies.
   * - R4
     - A bench started from ``.ic`` on VOUT alone spends over 1 us filling the pump chain, so re-enable and trim
       means are wrong.
     - major
     - Every bench but ``startup`` starts every pump stage node and stacked midpoint on the regulation staircase
       (``benches/staircase.inc``), and its measurement fails a run that was not settled before its event.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (unsettled waveforms must fail); every transient bench.
   * - R5
     - In phase 1 the OTA's feedback factor is about 0.98 against 0.22 in phase 2, so one ac run can't show both
       the bandwidth and the margin.
     - major
     - The ``ota`` bench builds both feedback networks.
     - ``ota_pm_phase1`` and ``ota_pm_phase2``.
   * - R6
     - The program-step settling time moves by a whole regulation cycle with the phase of the limit cycle.
     - major
     - The step is applied at four instants a quarter of the measured regulation period apart; the worst is
       reported.
     - ``program_step``; ``tests/test_post.py`` checks the worst in both orders.
   * - R7
     - At the planned CPU cost the whole-circuit benches alone take about 130 core-minutes.
     - major
     - Trim is one 27 C run and three checks a sample; CI prints each run's CPU time.
     - ``python3 -m sprig.cputime`` in ``.ci/run``; figures in ``doc/design_notes.md``.
   * - R8
     - Eight pump stages leave no capacitor value that meets both the slow-corner current floor and the fast-corner
       packet ceiling.
     - major
     - Ten stages of about 1 pF, a packet ceiling of 145 mV and a 2.5 uA divider budget.
     - Block bench ``pump`` at ss_cold and ff_hot (recorded in ``doc/design_notes.md``); ``ripple`` and
       ``function`` rows.
   * - R9
     - After a downward step READY stays high while VOUT is up to 4 V above its target.
     - major
     - READY falls as soon as a frame's count exceeds DMAX or EN falls, and rises at the end of a frame of 32
       cycles with 1 to DMAX enabled cycles (``rtl/sprig_ready.sv``).
     - ``ready_bench``: the downward step, EN low for three frames, 32 of 32 enabled cycles, DMAX changed at a
       frame boundary, and directed PEN that bounds the rise by 32 cycles after EN's release and after a frame over
       DMAX (``tb/sprig_ready_tb.sv``); the planted fault ``tests/faults/late_idle_stop.patch``.
   * - R10
     - VIN above about 0.92 V, or an open divider, drives the top node past 10.5 V, and nothing on the die can
       stop it without a voltage reference.
     - major
     - None in the circuit. The datasheet states an absolute maximum VIN of 0.92 V and an open divider as
       unprotected.
     - ``doc/datasheet.md`` (absolute maximum ratings); the 0.92 V stress run recorded in ``doc/design_notes.md``.
   * - R11
     - The stretch rows (+/-50 mV set point, 150 mV ripple) are not closed by the budgets.
     - minor
     - Trim step of 0.4 %; both stretch rows stay printed.
     - ``setpoint_*_stretch`` and ``ripple_stretch``, printed by every ``signoff run``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The stacked pump capacitors' midpoints had no DC path, so leakage could move one until a unit passed 5.0 V,
       while a bench that starts each midpoint at its ideal level by ``.ic`` would report an equal split.
     - major
     - Every midpoint has a pseudo-resistor (two back-to-back g5v0d10v5 diodes) to the pump node of the same phase
       whose level is nearest its own. The regulated benches give the midpoints no ``.ic``, so the operating point
       puts each one where that path and the models' leakage hold it. The pairs are too slow to move within a run,
       so a rise of the output divides equally among the units; stage 10 is three units tapped near a third and two
       thirds of its voltage (4.34 V a unit at 9.5 V out, ff_hot).
     - ``stress`` row (every MIM unit of the pump).
   * - S2
     - After VIN steps from 0.9 to 0.5 V READY stays high for four empty frames while VOUT is up to 4 V above the
       new set point.
     - major
     - READY also falls after 16 consecutive cycles with PEN low, and the frame in progress cannot set it.
     - ``ready_bench`` (the downward step from 9 to 5 V checks the fall at the 16th idle cycle and the rise at the
       end of the first good frame at 5 V); ``tests/faults/late_idle_stop.patch`` must fail it.
   * - S3
     - The +/-50 mV integral limit had no circuit.
     - blocker
     - Two limit comparators sense Ci's lower plate (CIB) against VCM +/- 50 mV. A tripped cycle holds the state
       (Ci floats, phase 2's charge reaches Cz alone) and bleeds a sixth of it into Cr (C1 below).
     - ``stress`` row; ``trips_*`` rows; block bench ``scint`` (``limit_mv``).
   * - S4
     - The set-point and re-enable rows were not assigned to the extracted core.
     - major
     - ``sprig_core`` is drawn (``layout/sprig_core.tcl``) and takes its children's place in
       ``signoff/sprig.toml`` with its layout key, so trim, pull and every whole-circuit bench simulate it
       extracted against the same limits.
     - ``setpoint_*`` and ``reenable`` rows on the extracted core; ``reenable_core`` in ``signoff/core.toml``.
   * - S5
     - The program-step bench took its final mean before 3 us had passed, so a slow tail could pass the row.
     - major
     - Each step run lasts 5.1 us after the step, so the 1.5 us final window opens 3.6 us after it, and the run fails
       if the window's halves differ by more than 5 mV or the window opens less than 3.5 us after the step.
     - ``tests/test_measure.py`` (a 100 mV, 3 us tail must fail) and ``tests/test_post.py``.

Found while building the first cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The top pump node sits a diode drop of about 1 V plus the drop at the packet's peak current above VOUT, not
       0.8 V: 10.7 to 11.0 V at 9 V in the first cut, against the 10.5 V junction rating of the high-voltage wells.
     - major
     - The last two diodes are four times wider and the plate drivers give edges of about 1 ns, which leaves 10.16 to
       10.25 V at 9 V (three attempts in ``doc/design_notes.md``).
     - ``stress`` row, which holds every high-voltage well to 10.5 V against the substrate.
   * - B2
     - The gated pump's limit cycle moves the cycle means of VOUT by about one idle cycle's droop (28 mV) with a
       period of seven or eight regulation cycles at 8 V, so two 0.5 us windows differ by up to 15 mV. The settled
       check of two windows within 5 mV fails on a run that is in its steady state.
     - major
     - None yet. The check is kept as planned, and the rows whose runs fail it stand in ``signoff/pending`` with the
       figures those runs printed.
     - ``signoff/pending``; ``doc/design_notes.md`` (limit cycle and the settled check).
   * - B3
     - The 1.98 V rating of the 1.8 V devices equals VDD at ff_hot, so a Miller overshoot of tens of millivolts on
       any internal node of a logic gate exceeds it.
     - major
     - None yet; the stress row is unmet with its figure in ``signoff/pending``.
     - ``stress`` row.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff_hot the upper limit comparator fired with the integral state at +2 mV against +55 mV, and each reset to
       zero moved the output mean by 100 to 160 mV (339 mV of ripple). The comparators' offsets were 10 to 15 mV
       sigma.
     - blocker
     - The strobe overlapped the samplers' tracking at CLKI's fast edge; it now waits for the samplers to open.
       The comparators have 4/0.5 um input pairs (3.9 mV sigma over eight samples). A tripped cycle holds the
       integral state (Ci floats, phase 2's charge reaches Cz alone) and bleeds a sixth of it into Cr, so a trip
       near the limit moves the output by under 30 mV while a wind-up is still bounded. Two later causes of false
       trips were found: the 1 ns step cap, under which one 0.3 ns solver step took the samplers' opening, the strobe
       and P2E's fall together (the ripple and pull benches now run with 0.25 ns steps), and uneven wiring of the
       drawn comparators, up to +45 mV of offset at ff_hot (each comparator is now drawn as mirrored halves, within
       1.5 mV). The Cz reset switch's charge then held the regulated integral state 46 mV below VCM at ff_hot, a few
       mV inside the lower limit; a 1.5 um switch puts it 26 to 28 mV from the nearer limit at every corner.
     - ``trips_ripple``, ``trips_step``, ``trips_pull`` and ``trips_trim`` (limit trips held at zero, every corner,
       the trim rows on four samples); ``ripple`` row; block bench ``scint`` (``limit_mv``). The model holds and
       bleeds its state as the circuit does, with the limits and the bleed measured in the step bench's core run
       (``tests/test_model.py``).
   * - C2
     - Fixed 0.5 us windows follow the limit cycle's pattern of cycle means, so steady runs failed the 5 mV settled
       check, and at ss_cold PEN is rarely low for two cycles before a pull.
     - major
     - Every averaging window spans whole periods of the PEN gap pattern found from the run; where the pattern does
       not repeat within 1.25 us, each window is the shortest whole number of regulation cycles whose partial-period
       error, bounded from the run's own cycle means, stays under 2 mV. The pull starts 5 to 20 ns after a falling
       edge of PEN.
     - ``tests/test_measure.py`` (steady seven- and eight-cycle patterns pass, a 100 mV, 3 us tail fails, a pattern
       that never repeats gets bounded windows) and ``tests/test_post.py`` (pull precondition both ways).
   * - C3
     - Stress at ff_hot was 188 %: a NOR stack node of the phase generator at -1.6 V, a pump MIM unit at 5.3 V at a
       9.2 V output, and logic edges above 1.98 V.
     - major
     - The -1.6 V was the trapezoidal rule ringing on a few-fF node; the stress run uses xmu = 0.3, and the real
       overshoots found under it were fixed in the phase generator. Stage 10 of the pump is three units, which hold
       4.34 V at a 9.5 V output. The measurement allows a 1.8 V device up to 2.2 V for less than 1 ns and counts
       anything longer or higher against 1.98 V. The bias start-up's pull-up is no longer switched at its gate and
       the clock gate's nor drives its stack node, so both blocks stay within rating. The stack nodes of the
       comparators' and the charge balance's gates are held by minimum devices, and their long logic nets have
       stronger drivers and shields. Still unmet at ff_hot (``signoff/pending``): the limit latches that the operating
       point leaves half set in the first 1.3 ns, and two logic nets kicked past a rail for just over 1 ns.
     - ``stress`` row; ``tests/test_stress.py``.
   * - C4
     - On two cores the signoff run of 16,500 to 25,600 CPU seconds takes 137 to 214 minutes.
     - blocker
     - A 1 ns step cap in the long whole-circuit transients, one stress run, a step bench that finds the regulation
       period from its own first run, and each run's CPU time from the kernel's count, printed by ``.ci/run``.
       The last ``.ci/run`` under ``taskset -c 0,1`` took 9,406 CPU seconds and 83 minutes, 406 s over
       the 9,000 s budget (``ci-time`` in ``signoff/pending``), with the ripple and pull benches at 0.25 ns and 10 and
       6.5 us long; the set-point and program-step runs that would
       settle do not fit the budget, so their rows stay unmeasured (``signoff/pending``).
     - ``python3 -m sprig.cputime`` in ``.ci/run``; ``doc/design_notes.md`` (run time).
   * - C5
     - The set-point and re-enable rows ask for the extracted core, but nothing assigned the extracted netlist to
       trim and pull.
     - major
     - ``sprig_core`` is drawn in Magic Tcl as one cell and replaces its children in ``signoff/sprig.toml``;
       ``signoff/core.toml`` holds its DRC, LVS and ``reenable_core``, and a planted layout fault (the decision
       comparator's inputs drawn crossed) that LVS catches.
     - ``reenable_core``; the ``drc`` and ``lvs`` checks of ``signoff/core.toml``; its ``faults`` check.
   * - C6
     - The model's agreement must be measured on the same four step instants as the transistors.
     - major
     - The step bench steps the model at the four instants of its transistor runs, at the same clock phase, and
       compares the means of the four (``step.model_error_pct``).
     - ``model_agreement``, ``fullscale_model``; ``tests/test_step.py``.
   * - C7
     - At tt and VIN = 0.8 V the output stalled below 0.6 V for 6 us after RUN while VCM had moved from 0.90 to
       1.09 V and the lower limit tripped in every cycle.
     - blocker
     - VCM is driven by a two-stage follower that holds it within 0.6 mV under the charge balance's 3 uA, and the
       limit references sit on the ladder about the driven node. The stall did not appear with the 1 ns step cap in
       a rerun of the committed circuit, which pumped in every cycle from 3.0 to 9.0 us.
     - ``startup_pumping`` (every decision pumps from RUN until the output is within 0.5 V of its set point, every
       corner); ``function`` and ``function_tt`` rows; ``make startup-range`` (VIN = 0.5 and 0.9 V at every corner,
       recorded in the design notes: 100 % pumping in every run, 18.5 us to 9 V at ss_cold).
   * - C8
     - The start-up measurement took no final-window check, so a run still rising through its last 1.5 us printed
       16.1 us and -143 mV as met.
     - major
     - The start-up figures apply the same final-window check as the other benches.
     - ``tests/test_post.py`` (a start-up still rising in its final window fails).

Found in the built circuit
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - READY needed two good frames in a row, 64 cycles of good duty against the specification's 32.
     - major
     - READY rises at the end of the first good frame.
     - ``ready_bench``, directed start and burst cases.
   * - D2
     - The documents overstated three figures. A sample beyond the top trim code fails at 5 V, a start without DC
       load settles high, and other ripple windows read more.
     - major
     - The documents say so.
     - No run.

Design review
=============

The architecture was reviewed by reading and hand calculation before any
circuit was drawn, and a second reading of the plan added cases C1 to C3. A
review of the first circuit at its limits and mode changes added F1 and F2, and a
review of the signed-off design added T1 to T7 and, for the revised plan, U1 to
U5. A review of the lean sign-off and its cost added V1 to V8, of which V7
belongs to the clock-loss watchdog and is not listed until it is built.
Reading the datasheet against whole-circuit runs and the sequencer's RTL
added W1 and W2. Each
row gives the failing case, its severity, the fix taken into the circuit and
the run that covers it. Bench names refer to ``signoff/skomon.toml``, and every
bench runs at tt, slow_cold and fast_hot unless the row of the limits file
names fewer corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain-of-4 network draws (V(EL) - VREF) / (5 R1) from the electrode
       for the whole active time. With R1 = 200 kOhm this is 0.73 LSB of net DC
       on the lowest range at fast_hot.
     - Blocks net_dc
     - R1 = R3 = 3.3 MOhm (three 1.1 MOhm rhigh units), R2 = R4 = 4 R1.
     - ``balance`` carries the difference amplifier on EL and takes the
       current in the load. Project row ``network_dc`` (``window.network_lsb``
       at most 0.05 LSB) reads the network's DC from EL at EL = CE, 0.029 LSB
       at tt and 0.044 at fast_hot. The planted fault ``network_r1_200k`` cuts
       every unit to 68 kOhm (R1 = 205 kOhm) and fails that row with 0.46 LSB
       at tt.
   * - R2
     - A megohm network leaves a pole near 200 kHz at V-, far below the loop
       crossover, and a floating V+ recharges slowly after power-down.
     - Blocks wakeup_settle and amp_phase_margin
     - cap_cmim across every resistor in the ratio, with C1 and C3 trimmed for
       the node capacitance. Every network node rests at a defined voltage in
       power-down.
     - ``wake`` from a long power-down and ``amp_loop`` with the final network,
       at every corner.
   * - R3
     - A fixed tap at the bare device's ZTC voltage drifts by 6 to 7% at ss and
       ff from -10 to 85 C.
     - Blocks iref_drift
     - An rppd source resistor dropping 0.2 V, with the tap centred between
       the corners' own ZTC points (1.081 V, below 1.2 V at every corner).
     - ``ref`` at every corner. The planted fault ``ztc_wrong_tap`` moves the
       tap back to the bare device's ZTC voltage and fails iref_drift.
   * - R4
     - The master gate lines carry about 30 pF each, and 8 uA on the lowest
       range takes about 3 us to charge them, so wake-up nears 5 us and the
       sinks lag the sources.
     - Degrades wakeup_settle and net_dc
     - A wake-up boost charges the master gate lines for a fixed time after
       power-down release.
     - ``wake`` on range 1 at slow_cold, and ``balance``.
   * - R5
     - Separate runs for every range and sample would exceed the CI budget.
     - Degrades the 30-minute aim
     - ``dac_lin`` uses an operating point per code, ``balance`` runs all seven
       ranges in one transient, and transients take a 0.1 to 0.2 us maximum
       step with breakpoints on the clock edges.
     - The whole sign-off run, timed in CI.
   * - R6
     - The top range into 10 kOhm swings EL from 0.975 to 2.025 V, outside a
       1.0 to 2.0 V sizing window.
     - Degrades margin
     - Both stacks are sized for EL from 0.95 to 2.05 V at VDDA = 3.0 V.
     - ``compliance`` prints the error over 0.95 to 2.05 V as well as the
       stretch row's 1.0 to 2.0 V, and ``balance`` runs range 7 at every
       corner.
   * - R7
     - The plan's own active-current budget added to 280 uA against its
       250 uA target.
     - Minor
     - Op-amp 80 uA, buffer 100 uA, reference and bias 50 uA.
     - ``supply`` at tt.
   * - C1
     - If R4's end moves from CE to VREF at release, V+ needs a 48 mV step
       that the capacitor ratio cannot pass flat while V+ has capacitance of
       its own, which leaves a tail of about 12 mV at OUT 5 us after release.
     - Blocks wakeup_settle
     - In power-down R3's input rests at VREF and R4's end stays at VREF, so
       V+ rests at VREF and only the compensated path from EL moves at
       release. The op-amp output is tied to CE, so V- rests at CE.
     - ``wake`` reads the final value 110 to 120 us after release.
   * - C2
     - Every row that reads OUT uses the lowest range into 10 kOhm, which
       exercises only half of the 0.66 to 1.86 V output window. A buffer that
       clips near 1.7 V at slow_cold would pass them all.
     - Degrades impedance accuracy at 20 kOhm
     - None needed: the buffer's PMOS pair keeps 0.32 V of tail headroom at
       1.86 V and slow_cold.
     - Project row ``linear_window`` (``window.max_dev_mv`` at most 12 mV)
       sweeps EL over CE +/- 0.15 V at every corner.
   * - C3
     - Net DC, DNL and compliance are in each range's own LSB, so a swapped
       x2 and x4 branch, or a top range that leaves saturation, passes every
       row.
     - Blocks impedance accuracy
     - None needed: the nominal ratio error is 0.08% at tt, 0.11% at
       slow_cold and fast_hot.
     - Project row ``range_ratio`` (``dac_lin.range_ratio_err_pct`` at most
       3%) compares each range's LSB with RANGE times the LSB of range 1.
   * - F1
     - Without VDDD the PD level shifter has no pull-down, so PD stays low.
       At ss, -10 C and VDDA = 3.6 V, with VDDD lost while active on test
       code 31 into 10 kOhm, the electrode keeps 6.06 uA of DC (52.5 uA on
       range 7) and VDDA draws 124 uA. With VDDA powered before VDDD the PD
       shifter settles active and VDDA draws 104 uA.
     - Breaks the product in use
     - The PD instance is its own leaf, ``level_shifter_pd``. A long PMOS
       from VDDA, gated by VDDD, pulls PD up whenever MN2 cannot hold it, and
       an NMOS gated by PD pulls PDB down. PD is forced below VDDD = 0.41 to
       0.60 V. The pull-up costs 0.19 to 0.29 uA while active and nothing in
       power-down. The other 34 shifters are unchanged, because PD high clamps
       every line.
     - ``failsafe`` at every corner, project rows ``failsafe_electrode``
       (``failsafe.el_na`` at most 1 nA) and ``failsafe_supply``
       (``failsafe.vdda_na`` at most 100 nA). ``level_shifter`` prints the
       VDDD level where PD is forced and the PD shifter's delay, which counts
       in ``level_shifter_delay``. With the old PD shifter, the first 140 us
       of ``failsafe`` at tt read 7.46 uA in the electrode after VDDD was
       lost and 107 uA from VDDA and VREF with VDDA powered first.
   * - F2
     - The running sum of (code - 16) over a period is 0, 6, 17, 31, 46, 60,
       71, 77, 77, 71, 60, 46, 31, 17, 6, 0 clock cycles of LSB. A sine cut
       after phase 8 leaves 77 x 6.25 us = 481 LSB us in the electrode (1.68 nC
       on range 7), nine times the net DC allowed for a whole sequence. RANGE
       passed straight through and TEST_EN acted while the counter ran, so
       either pin could cut a sine as PD does.
     - Breaks the product in use
     - PD stays immediate in both directions and is the sequencer's reset,
       because deferring it made wake-up late, left a stopped clock holding
       DC with PD high, and left the flip-flops without a reset. Every other
       cut is removed: RANGE follows its pin until the sine starts and is
       held in a register while it runs, the sine starts only when TEST_EN
       was low at the first clock edge after release (T3), the code comes from the
       pins whenever no sine runs, and READY is high exactly while the sine
       runs, so it falls on the edge that returns the lines to code 16.
     - ``logic`` (row ``logic_bench``): random PD, RANGE, TEST_EN and
       TEST_CODE with a fixed seed, checking the code sequence, READY against
       the sine, one range per sine, 32 codes and zero net charge for every
       sine not cut by PD. The planted fault ``range_unfrozen`` bypasses the
       range register and fails it. ``pdcut`` asserts PD in the middle of a
       sine on range 1 and prints the charge left in the electrode, which
       the project row ``pdcut_charge`` holds to 481 LSB us plus the net DC
       allowance of a sequence (533 LSB us).
   * - S1
     - Mismatch runs died numerically: 25 of 30 ``dac_lin`` and 16 of 30
       ``balance`` samples at tt stopped with a timestep too small, named at
       VREF or CE, at the end of the wake-up boost or just after a code edge.
     - Blocks dnl, monotonic and net_dc
     - The timer's keeper is weak and long, so the trip that ends the boost
       takes 0.26 us instead of a few ns. ``dac_lin`` takes an operating
       point for each code with the control lines at VDDA level, so it has no
       latch and no transient.
     - ``balance`` and ``dac_lin`` under 30 tt samples in ``signoff run``,
       where every sample must reach its end.
   * - S2
     - ``dac_lin``'s completeness check could not fail: a transient that
       stopped at 49.6 us printed dnl_lsb = 24.3, because ``linearize``
       interpolates up to the analysis' stop time.
     - Voids dnl and monotonic
     - ``dac_lin`` prints its figures only when every operating point
       converged and the circuit is in its settled state. The whole-circuit
       scripts refuse a waveform whose last point falls short of the
       transient's end, and ``supply``, ``buf_loop`` and ``level_shifter``
       print nothing from a transient that stopped early.
     - ``tests/test_measure.py`` (stopped wake, balance and sine waveforms)
       and the ``dac_lin`` test of a run cut short.
   * - S3
     - ``compliance`` converged only through ngspice's transient fallback
       from a failed operating point, which can leave a latch unsettled.
     - Voids top_range_compliance
     - The control lines are fed at VDDA level, so the only latch is the
       wake-up timer. Nodesets on the top range let each sweep's first point
       converge by plain Newton with the transient fallback turned off, and
       the timer latch is checked at every point.
     - ``compliance`` at every corner.
   * - S4
     - One of four tt mismatch samples gave a range-ratio error of 2.49%
       against the project's 3% row, which was judged on nominal devices
       only.
     - Degrades impedance accuracy
     - The range mirror's units are narrow and long (1.5 um by 8 um) for a
       higher overdrive, and repeated rather than multiplied, and the row is
       judged under mismatch.
     - Project row ``range_ratio`` with 30 tt samples.
   * - S5
     - CI took 23 minutes while most mismatch samples stopped early. A
       ``balance`` sample took about 6 CPU-minutes on the schematic and 12
       with the first extracted core, so 30 finishing samples alone would
       have taken 180 to 360 CPU-minutes.
     - Degrades the 30-minute aim
     - The extracted core is drawn with one finger a unit and four a wide
       cascode (341 devices instead of 465), and ``balance`` takes a 0.5 us
       maximum step, which moved no range's net DC by more than 1e-5 LSB.
     - The whole sign-off run, timed in CI (README).
   * - T1
     - With PD low and test code 31, a VDDD that sags to 0.45 to 0.7 V and
       stays there leaves the thermometer shifters on their last code while
       the fail-safe PD shifter has not yet forced PD. At fast_hot on range 1
       the electrode kept 9.16 uA with VDDD held at 0.6 V.
     - Breaks the product in use
     - The supervisor (``cells/supervisor.spice``): a comparator on VDDA
       compares VDDD with 0.75 VREF while the host's PD is low, with about
       40 mV of hysteresis from a switched rhigh segment. Its trip, or a PD
       forced by the fail-safe shifter, sets a static latch that drives the
       analog power-down line and ABORT until the host's PD rises.
     - ``supervisor`` (rows ``brownout_trip``, ``brownout_release``,
       ``brownout_hysteresis``, ``brownout_decision``,
       ``supervisor_current``) and ``brownout`` (rows ``brownout_hold``,
       ``brownout_electrode``, ``brownout_supply``,
       ``brownout_dip_electrode``, ``brownout_dip_held``,
       ``brownout_restart``) at every corner: VDDD held at 1.08, 0.75 and
       0.3 V on ranges 1 and 7 at test code 31 into 10 kOhm, and a deep dip.
   * - T2
     - A clock that stops while PD is low holds the last code's current, up to
       64 uA at fast_hot on range 7, until the host acts.
     - Breaks the product in use
     - Not fixed yet. The supervisor's latch has its second set input,
       CLKLOSS, tied low, ready for the clock-loss watchdog. The datasheet
       tells the host to assert PD whenever the clock may stop.
     - None yet.
   * - T3
     - TEST_EN was read at the second edge after release. Released with
       TEST_EN high and TEST_CODE 31, with TEST_EN falling 1 us later, the
       macro ran a whole sine, where the datasheet promised none. The logic
       bench's reference copied the RTL's condition and could not see it.
     - Breaks a documented behaviour
     - TEST_EN is sampled at the first edge after release and the start
       decision at the second edge reads that sample. The datasheet's
       operation section lists the sequencer's rules, and the bench's
       reference follows them.
     - ``logic``: directed cases with TEST_EN rising and falling between
       release and edge 1, between edges 1 and 2, 0.5 ns from edge 1 and on
       it.
   * - T4
     - TEST_EN and RANGE reached the running flag, the code, the phase and the
       range register at the start edge. A change inside that edge's capture
       window could give READY for one cycle without a sine, a sine on range
       0, or a sine on a range that was never on the pins.
     - Breaks the product in use
     - TEST_EN and RANGE each reach one free-running sampling flip-flop. The
       range register is loaded only when the RANGE samples of two successive
       edges agree, and the start waits for such an edge. The SDC declares
       PD, RANGE, TEST_EN and TEST_CODE asynchronous.
     - ``logic``: directed RANGE changes on and 0.5 ns from edges 0 to 2, and
       random pin changes on the clock edge and within 1 ns of it. A change
       on the edge itself may be taken either way, and the reference accepts
       either outcome that the rules allow.
   * - T5
     - The model turned unknown inputs into definite currents: an undriven
       RANGE gave a normal sine with no current, TEST_CODE 1x111 gave code 0,
       and an undriven PD gave 0 A.
     - Hides faults in chip simulations
     - An unknown PD, or an unknown RANGE or code while PD is low, reports an
       error and drives NaN on EL and OUT.
     - ``tests/test_model.py``: one case each for PD, RANGE and TEST_CODE.
   * - T6
     - The flow printed max-slew, max-capacitance and max-fanout violators to
       its log but left them out of its violation count.
     - Hides electrical violations
     - ``flow/report.tcl`` prints OpenSTA's three counts at each Liberty
       corner and ``flow/run.sh`` adds them to ``violations``. A missing count
       fails the script.
     - ``flow`` (row ``flow_violations``).
   * - T7
     - The first sign-off cost 393 CPU-minutes, so it needs at least 197
       minutes on a 2-core machine against CI's 120. The 33 ``balance`` runs
       took 287 of them (8.7 CPU-minutes a sample) and ``dac_lin`` 47.
     - Blocks landing on a small machine
     - ``balance`` holds the analog core alone with its lines driven at VDDA
       from the sequencer's table and the shifter's edge times, and runs at
       the default trtol with breakpoints over each wake-up timer's trip
       (every 10 ns then, every 20 ns after V2), so a sample cost about 100
       CPU-s. ``loads``, ``pdcut``
       and ``supply`` take the default trtol the same way (design notes). ``dac_lin`` takes one DC sweep a range in
       eighths of a code with the transient fallback off, about 20 CPU-s a
       run. ``sine`` runs with reltol=1e-3 and KLU. ``compliance`` reaches
       its first points from nodesets with the transient fallback off (design
       notes).
       Every planted fault is aimed at a short bench. ``.ci/run`` prints the
       CPU time of each configuration and of the whole run, and gates on
       weighted counts since V1.
     - The CI run recorded in the README. The lean bench against the whole
       chain on four seeds is in the design notes (0.0042 LSB worst
       difference).
   * - U1
     - With the fail-safe PD shifter's forced PD as the only PD that the
       supervisor saw, a deep VDDD dip cleared the latch and switched the
       supervisor off, and on the way up the sequencer, never reset, could run
       a partial sine with READY high.
     - Breaks the product in use
     - A second, ordinary PD shifter keeps the host's last PD when VDDD
       drops, so a forced PD sets the latch and only the host's PD clears it.
       The trip (0.94 V) sits above the fail-safe shifter's release (0.85 V at
       slow_cold), and the comparator decides within 0.5 us of release.
     - ``brownout``: VDDD from 1.2 to 0.3 V and back with PD low, rows
       ``brownout_dip_electrode`` and ``brownout_dip_held``.
   * - U2
     - The first brown-out rows could not pass: 0.9 V lay inside the trip
       band, 0.5 V inside the fail-safe band, and with the host's PD low the
       tripped supervisor and the fail-safe pull-up exceed the 100 nA supply
       row.
     - Blocks the brown-out rows
     - Rows at VDDD = 0.3, 0.75 (must trip) and 1.08 V (must not trip), and
       the tripped state's VDDA plus VREF current in a row of its own (at
       most 3 uA).
     - ``brownout`` at every corner. ``failsafe_supply`` still holds VDDA and
       VREF to 100 nA with VDDD absent.
   * - U3
     - A sine that started at code 16 charged the double layer to one side: at
       FREQ = 7 on range 1 into the Randles cell EL would peak 0.173 V from
       CE, outside the 0.15 V window, and a PD in mid-sine left up to
       481 LSB us.
     - Breaks the window at low frequencies
     - The cosine table sampled mid-phase, 16 + round(15 cos(2 pi (k + 1/2) /
       16)), whose running sum is symmetric about zero and peaks at 38 LSB
       phases (237.5 LSB us at FREQ = 0). FREQ's purpose is the double
       layer against the series resistance, with magnitude and phase from the
       host's samples.
     - ``pdcut`` (row ``pdcut_charge``, the cut at the running sum's peak);
       ``tests/test_lines.py`` checks the table against its formula and its
       running sum; the model's spectrum record (``make model-spectrum``) keeps
       EL within 0.142 V of CE at every FREQ on the ranges it uses;
       ``slow_sine`` (row ``slow_sine_amplitude``) at FREQ = 1 on the
       transistors.
   * - U4
     - A FREQ change in the middle of a sine unbalanced it: FREQ from 0 to 7
       after phase 3 leaves -1.1 LSB of net DC.
     - Breaks charge balance
     - FREQ is sampled at every edge, loaded with RANGE only from two
       agreeing samples, and frozen while the sine runs. The SDC declares it
       asynchronous.
     - ``logic``: FREQ changed at random, mid-sine and on and next to clock
       edges included, every uncut sine checked to sum (code - 16) to zero and
       to hold READY for 32 x 2^FREQ cycles; planted fault
       ``freq_unregistered`` (FREQ taken from the pins while the sine runs),
       caught by ``logic_bench``.
   * - U5
     - The 160 CPU-minute budget was spent before the supervisor, the modes
       and the drawn blocks were priced.
     - Blocks landing on a small machine
     - A 180 CPU-minute budget priced run by run from a measured sample, and a
       mismatch bench that keeps only what bears on net DC.
     - The CPU table in the README, from the CI run's own print, until V1
       replaced the CPU budget with weighted counts.
   * - V1
     - The cost gate bounded CPU time and each run's wall time. A machine 2.4
       times slower a thread ran 8dfcd04 at 353 CPU-minutes against 180, and
       ``loads`` took 11.0 minutes of wall time against 10, so a submission
       from such a machine could not land whatever its design.
     - Blocks landing
     - ``benches/cost_report.py`` gates on ngspice's own counts, the Newton
       iterations of every run weighted by its circuit equations, summed per
       bench against ``benches/cost_limits.toml`` and for the whole run
       against 0.7 of 8dfcd04's count. A run without counts, a bench without
       a limit and an unparsed line fail. CPU and wall time are printed and
       gate nothing.
     - ``tests/test_cost_report.py`` (known counts, a factor of two, both
       orders, missing and garbled counts); the cost report of every CI run.
   * - V2
     - The run was nearly twice the 30-minute aim before the planned rows,
       with balance at 48% of 8dfcd04's weighted count.
     - Blocks landing on a small machine
     - Every lever was priced on one balance sequence first (design notes).
       Balance leaves the buffer out and takes breakpoints every 20 ns over
       the timer's trip alone; the model benches take their DAC table from
       the ``dac_lin`` deck; ``compliance`` converges from nodesets;
       ``brownout`` and ``failsafe`` hold each state only as long as it needs
       to settle; the model's transistor sine takes the default trtol.
     - The README's cost table, both commits' weighted counts bench by
       bench, from the sign-off runs named there.
   * - V3
     - ``range_x2_x4_swapped`` reran the model's whole-code DAC sweep at
       every corner, 3.8e8 of weighted count and 494 s of wall time after
       everything else on the slower machine.
     - Slows every run
     - ``model_dac`` takes its table from ``dac_lin.sp`` (8,102 iterations at
       tt against 18,875, and 2.4 to 4.8 times fewer at the other corners),
       so the fault reruns a short bench that still moves a figure of the
       model.
     - The faults group of ``signoff run``, the fault's line in the cost
       report.
   * - V4
     - The first levers could not halve the run, and gear at reltol=1e-4 made
       balance dearer.
     - Misleads the plan
     - The target is 0.7 of 8dfcd04's weighted count, each lever priced on
       one sequence before it is taken.
     - The pricing table in the design notes.
   * - V5
     - Counts of iterations or time points cannot see circuit size: a
       whole-chain point costs two to three times a lean one.
     - Hides cost
     - Each run's iterations are weighted by its circuit equations. A fixed
       calibration deck (``benches/calibration.sp``, a ring of 51 inverters)
       runs alone before the sign-off, and the report states the run's CPU
       in calibration decks.
     - ``tests/test_cost_report.py``; the calibration line of the cost
       report.
   * - V6
     - Power-down and wake-up read the shifters and the supervisor, so they
       cannot move to the lean fixture.
     - Would hide leakage and delay
     - ``supply``, ``wake``, ``pdcut`` and ``pd_electrode`` stay on the whole
       chain, and ``loads`` keeps the chain's net DC. Only the buffer leaves
       the lean balance bench, which holds nothing else of the chain.
     - ``make balance-chain``: the lean bench against the whole chain on
       four tt seeds (design notes).
   * - V8
     - One pair of CPU runs cannot separate two cost targets 9% apart.
     - Misleads the plan
     - Cost targets are ratios of weighted counts. CPU is printed beside
       them.
     - The README's cost table.
   * - W1
     - Released soon after power-up or an open, OUT settles with the
       network's 20 us.
     - Blocks wakeup_settle
     - Datasheet: PD high 150 us first.
     - ``supply`` (row ``powerup_wakeup``); ``make holds``.
   * - W2
     - With VDDA up first and PD low, a fast VDDD ramp left the latch clear; a
       RANGE change after the first edge does not delay the sine.
     - Misleads the host
     - Datasheet wording only.
     - No bench in the sign-off.

Cases not yet reviewed
----------------------

Power-down entry and release and open and short loads have not had a review
of their own beyond F2. The level shifters at VDDD = 1.08 V
with VDDA = 3.6 V were simulated outside CI by ``make crossings`` (6.2 ns at
tt and 7.8 ns at ss, -10 C), and the crossing table in the design notes holds
the other blocks there.

``failsafe`` was run once outside CI at F1's own case, ss, -10 C and
VDDA = 3.6 V (``--corner slow_cold --at vdd=3.6``). Without VDDD the
electrode carried 0.038 nA and VDDA with VREF drew 5.5 nA, and after VDDD
returned the electrode took 6.06 uA on range 1 and 7.02 times that on
range 7.

Design notes
============

Each entry is a failure met while the first circuit was built, with its cause
and the fix that is now in the design. Figures are from ``signoff sim`` on the
schematic unless an entry says otherwise.

ZTC reference
-------------

Tap above VREF with a long device
   An sg13_hv_nmos with L = 4 um has its ZTC point near 1.10 V, which puts the
   tap with its source drop above VREF. The ZTC devices are 1 um long.

Tap above 1.2 V with a wide device
   Devices 2 um wide or more fall in another model bin whose ZTC point sits near
   0.96 to 1.03 V, and the tap reached 1.24 V. The ZTC branch uses two 1 um wide
   units in parallel.

Current moved by the source resistor
   The source resistor's body effect moved the branch current at the ZTC point
   from 4.2 to 3.4 uA a device. The mirror ratio was set from the whole circuit
   rather than from the bare device.

Divider current at the limit
   A 280 kOhm divider drew 4.97 uA at the bcs resistor corner. It was lengthened
   to 310 kOhm at the same ratio (4.5 uA at bcs).

Tap off centre
   A 1.085 V tap gave 1.87% drift at slow_cold against 2.13% at fast_hot. The
   tap was moved to 1.081 V, the middle of the corners' own ZTC points, which
   gives 2.0% at both.

Start-up measurement voided the run
   A ``meas ... fall=last`` fails when IREF does not overshoot, and the error
   voided the bench. Start-up is taken from the vectors as the last sample
   outside 1% of the final current.

Difference amplifier and buffer
-------------------------------

Slow tail from the resistor bodies
   With every rhigh body on VSS the output showed a 6 mV tail lasting about
   30 us after release (28.7 us to settle at slow_cold). The distributed body
   capacitance of the megohm chains recharges through the network when the
   chains move from a flat to a sloped profile. Units of R1, R2, R3 and R4 now
   sit on n-wells tied to INN, AOUT or the switched electrode node, split so that
   the body charge has no net share at INP and INN. The layout must draw those
   wells as the netlist says, and their junction capacitances (40, 280 and
   320 fF) are estimates.

Both network ends parked on CE
   Parking R3 and R4 on CE in power-down moves both network inputs at release,
   and with any capacitance on V+ the two paths cannot both be flat. V+ rests
   at VREF instead, so only the compensated path from EL moves.

Capacitor ratio off by 2%
   Hand-estimated C1 and C3 left the high-frequency ratio 2% low on the EL path
   and 1.6% high in the feedback factor, because the input gate capacitance is
   bootstrapped and the well ends were not counted. C1 and C3 were trimmed by
   AC flatness runs to 62.66 um and 63.66 um squares.

Split cells not found in the loop benches
   ``signoff sim`` includes only the listed cells that a deck instantiates by
   name, so the loop benches could not use the op-amp and network subcircuits
   alone. Each loop bench also instantiates the whole cell and prints nothing
   if the split copy's operating point differs from it by more than 1 mV.

Whole circuit
-------------

Sequence ran at twice the clock rate
   The first whole sequence stepped two phases a clock period, so the sine
   lasted one period instead of two. The adc_bridge feeding the sequencer had
   thresholds of 0.3 and 0.7 VDDD, and a clock edge passed through the unknown
   state, which Icarus counts as a rising edge on both 0 to X and X to 1. Both
   thresholds are now at half of VDDD.

Power-down operating point did not converge
   With PD asserted the operating point stopped on a singular matrix in the
   network's rhigh chains, and source stepping failed too. The configuration
   sets ``rshunt=1e12``, a 1 TOhm resistor from every node to ground. With
   about 600 nodes at 3.6 V at most, it can add about 2 nA, 2% of the
   power-down limit, and 1.5 pA at EL, far below an LSB.

DAC linearity bench
   The first bench stepped every code through the 35 level shifters in one
   transient, and 25 of 30 tt mismatch samples stopped with a timestep too
   small about 1.5 ns after a code edge or at the end of the wake-up boost.
   Its completeness check could not fail, because ``linearize`` interpolates
   up to the analysis' stop time, and a run that stopped at 49.6 us printed a
   DNL of 24.3 LSB. The bench now drives the array's lines at VDDA level
   through 1 kOhm and takes one operating point for each code on each range.
   It prints no figure unless all 224 operating points converged with the
   boost ended.

Transient fallback of a failed operating point
   When Newton, gmin stepping and source stepping all fail, ngspice runs a
   10 us transient and reports its end as the operating point, which can leave
   the wake-up timer latch between its states. ``dac_lin`` runs
   ``optran 0 1 1 0 10u 0`` in its control block, which keeps Newton, gmin
   stepping and source stepping and turns the fallback off with a zero step,
   so a failed point ends the sweep and the bench counts the points that it
   holds. ``compliance`` runs the same line since its nodesets were found
   (below). Note that a first argument of 0 skips plain Newton before an
   ``op``, though not before the first point of a ``dc`` sweep. The option
   spelled as ``.options optran`` is accepted and does nothing.

Newton lost from zero
   Started from zero, Newton drove the source cascode nodes tens of volts
   below ground, and every operating point of the DAC needed gmin and then
   source stepping, about 6 s each. Nodesets on the bias lines and the unit
   nodes let plain Newton converge at every code at tt, in about 0.25 s. At
   slow_cold 64 of the 224 points still go through gmin stepping, which
   converges. The nodesets on the timer latch also place it in the settled
   state, which the bench checks.

Long transients
   A ``balance`` sample runs seven full sequences with the sequencer in
   d_cosim. XSPICE forces ``trtol=1``, so most timepoints fall on the code
   edges: about 85 timepoints follow each code edge, 41 of them within 10 ns,
   against one every maximum step between edges. The bench sets
   ``reltol=1e-3`` with KLU and a 0.5 us maximum step. Without KLU the looser
   tolerance stopped at power-down release. Nominal runs with the extracted
   core gave these worst net DC figures (LSB), so the looser settings move no
   figure by more than 2e-4 LSB:

   .. list-table::
      :header-rows: 1

      * - Corner
        - reltol 1e-4, default solver, 0.2 us
        - reltol 1e-3, KLU, 0.2 us
        - reltol 1e-3, KLU, 0.5 us
      * - tt
        - 0.04926
        - 0.04917
        - 0.04918
      * - slow_cold
        - 0.05463
        - not run with the final circuit
        - 0.05472
      * - fast_hot
        - 0.05161
        - 0.05161
        - 0.05174

   The tt and fast_hot runs predate the 0.1 pF capacitors on BOOST and
   BOOSTB, and the slow_cold runs include them. With the keeper alone, the
   two reltol 1e-3 runs at slow_cold stopped at the end of the boost, which
   led to those capacitors. Taking the clock off its analog edges was tried
   and dropped (below).


Wake-up after power-up and after an open electrode
   ``wake`` starts from the power-down operating point, in which every node
   has settled, and ``loads`` reads the measurement after its open only by
   its amplitude in the second sine period, so no bench released PD soon
   after the supplies came up or after EL had left the linear window. Run so,
   the wake-up failed: in the hold sweep (``benches/holds.sp``, ``make
   holds`` at commit 238289b, whole circuit with the DAC core extracted),
   released 5 us after a 1 us ramp of both supplies, VREF and CE, OUT at tt
   was 72.5 mV above its final level 2 us after the release and still
   17.4 mV above it 30 us after, against 3 mV within 5 us.

   The gain-of-4 network settles only through its megohm resistors. At the
   inverting input R1 parallel to R2 is 2.64 MOhm and C1 plus C2 about
   7.4 pF, some 20 us, in power-down as when active, and the non-inverting
   input is the same. A power-up, in which CE, the wells and the network's
   nodes rise from 0 V, and a measurement into an open electrode, which
   holds EL near the rail with the amplifier clipped, leave charge on the
   network that its divider does not set, and OUT carries it as it decays.
   A power-down of 7 us after 40 us of a measurement into 10 kOhm left no
   such memory: a hand run of ``wake`` so changed woke in 1.33, 1.57 and
   1.12 us at tt, slow_cold and fast_hot, against 1.33, 1.55 and 1.15 us.

   The sweep's wake-up (us) after power-up (A, judged until the electrode
   opens 30 us after the release) and after 40 us of that measurement into
   the open electrode (B), both against OUT 110 to 120 us after release B.
   Entries of 30.00 were not settled when the electrode opened. After the
   shortest holds the final level itself was still high at slow_cold, by
   0.7 mV at 5 us and 0.3 mV at 25 us against its value at 150 us.

   .. list-table::
      :header-rows: 1

      * - Power-down (us)
        - tt A
        - tt B
        - slow_cold A
        - slow_cold B
        - fast_hot A
        - fast_hot B
      * - 5
        - 30.00
        - 47.95
        - 30.00
        - 62.95
        - 30.00
        - 32.95
      * - 25
        - 30.00
        - 27.45
        - 30.00
        - 42.45
        - 15.77
        - 11.89
      * - 50
        - 17.08
        - 2.48
        - 30.00
        - 15.83
        - 1.70
        - 1.56
      * - 75
        - 2.15
        - 1.92
        - 25.70
        - 2.62
        - 1.16
        - 1.12
      * - 100
        - 1.78
        - 1.68
        - 3.47
        - 2.17
        - 1.17
        - 1.17
      * - 125
        - 1.66
        - 1.31
        - 2.27
        - 2.07
        - 1.16
        - 1.15
      * - 150
        - 1.35
        - 1.34
        - 2.14
        - 1.98
        - 1.16
        - 1.17
      * - 200
        - 1.35
        - 1.34
        - 1.96
        - 1.98
        - 1.17
        - 1.15

   slow_cold needs the longest power-down: 100 us after power-up and 75 us
   after the open, with 75 and 50 us failing. The datasheet asks for 150 us
   after both, which gave 2.14 and 1.98 us there, and the circuit is
   unchanged. ``supply`` now ramps the supplies, holds PD for 150 us and
   judges the wake-up at every corner (project row ``powerup_wakeup``). The
   open case stays outside CI: as its own run at slow_cold, released into
   the open, it counted 9,849 iterations x 6,127 equations (6.0e7), and as a
   second part of the ``supply`` run about 4,700 more iterations at each
   corner (8.6e7 for the three), while the sign-off had 3.4e7 left below
   0.7 of 8dfcd04's count.

Layout
------

Fingers cost simulation time
   The first drawing split each PMOS unit into two 7 um fingers and each 64 um
   cascode into 16 fingers. Its extracted netlist held 465 MOS (106 of them
   shorted dummies) against about 940 in the whole circuit, and a nominal
   ``balance`` at tt took 12.9 minutes. Each PMOS unit is now one 14 um finger
   and each wide cascode four 16 um fingers, which leaves 341 MOS. Two 32 um
   fingers broke LU.a, because the well taps run only along the top of each
   row and the far edge of the device lay more than 20 um from them.

Unnamed sink nodes in the extracted core
   The 16 sink stacks are interchangeable, so LVS cannot give their middle
   nodes the schematic's names, and ``dac_lin``'s nodesets on nb0 to nb15 are
   ignored with a warning on the extracted core. Every operating point still
   converges by plain Newton (224 of 224 at tt). In CI, ``dac_lin`` at
   slow_cold lost ranges 5 to 7 and ``compliance`` lost every corner, both
   through failed gmin and source stepping. Both benches now fall back to a
   checked pseudo-transient ramp. Labelling the sink nodes nb0 to nb15 in the
   layout let the nodesets apply, and ``dac_lin`` at slow_cold then needed no
   ramp, but with the labels one tt sample of ``balance`` stopped with a
   timestep too small at the power-down entry at 480 us, which it had passed
   without them. The labels were taken out, so ``dac_lin`` at slow_cold takes
   the ramp on 96 points and can exceed the 30-minute limit of a run, which
   leaves the stretch INL row unmeasured there. Why a net label moved that
   stop is not found.

DC sweeps in dac_lin
   One operating point for each code cost up to 12.6 CPU-minutes at
   slow_cold, because most points went through gmin stepping or the ramp.
   ``dac_lin`` now runs one DC sweep for each range with the transient
   fallback turned off (``optran 0 1 1 0 10u 0``), so that each point starts
   Newton from the one before. Three things had to be met. Code lines stepped
   a whole line at a time failed Newton from the previous point on every code
   of range 3 at tt, so each line is ramped over four quarter steps and whole
   codes are read at every fourth point. Ramping both range switches of a bit
   together left both half on, which shorted IREF to ground and flipped the
   timer latch into the boost state, so ranges are not swept through. Ranges
   6 and 7 found no first point from the nodesets at slow_cold, even with
   1000 Newton iterations, so every sweep starts on range 1 and leads into
   its own range with every code line off: an added bit first opens its
   grounding switch and then closes its IREF switch, and range 1's bit is
   dropped last. Nominal runs then converge at every point (224 of 224 at tt
   and slow_cold, 34 and 19 CPU-s), and the figures agree with the old bench
   to within 1e-6 LSB at tt. Under mismatch, tt samples 10001 to 10004 still
   lost 4 to 36 points at ranges 5 to 7 (197, 188, 219 and 220 of 224),
   where Newton from the previous point and both steppings failed, so they
   printed nothing.

   The cure is a finer step on the upper ranges. With ``.option itl2=200``
   and a failed sweep run again from range 1 at half the step, samples 10001
   and 10002 converged at every point, but ranges 5 and 6 of the first and
   ranges 6 and 7 of the second stopped once in quarters and were run again
   in eighths, which cost 76 and 75 CPU-s. Ranges 5 to 7 therefore start in eighths, and the halving down
   to 1/16 stays as a guard. Samples 10001 to 10008 then converged at every
   point with no sweep run again, at 33 CPU-s a run on average (296 CPU-s
   for the nominal run and eight samples). Nominal runs took 23 CPU-s at
   slow_cold and 36 CPU-s at fast_hot. The figures of samples 10001 and
   10002 and of tt agree with the old bench to within 2e-6 (DNL, smallest
   step and INL in LSB, range ratio in %).

   Sample 30001 (``--seed 3``) then stopped on range 4 in quarters. The bench
   ran it again in eighths and printed its figures, but the sign-off voids a
   run whose log holds an ngspice error, and a stopped sweep prints one. Every
   range now starts in eighths: the nominal run and samples 30001 to 30006
   took 147 CPU-s in all, the nominal run and samples 10001 to 10030 622
   CPU-s (20 s a run), slow_cold 26 s and fast_hot 40 s, with no sweep run
   again. The halving stays only as a help for runs by hand.

DC sweep in compliance
   A ``compliance`` deck in the manner of ``dac_lin`` was tried at tt: one
   DC sweep a code, led in from range 1 with every code line off, the code
   ramped in quarter steps and the electrode then moved from 1.5 V to 0.95 V
   and up to 2.05 V, with ``dac_lin``'s nodesets and the transient fallback
   turned off. Its first point, with the difference amplifier and the buffer
   in the deck, failed Newton, gmin stepping and source stepping at every
   code (0 of 115 points, 192 CPU-s), so the deck was not kept.

   The bench now starts each sweep on the top range with the electrode at
   CE, from nodesets on the bias lines, the source units' SA and SB nodes and
   the inner nodes of the amplifier and the buffer, with the fallback off.
   Without the amplifier's or the buffer's nodesets the first point still
   failed at tt or slow_cold. A first point at 0.95 V, where the amplifier's
   output sits at VSS, failed at tt from nodesets rounded off the tt
   solution, so each code is swept from 1.5 V up to 2.05 V and again down to
   0.95 V. In 50 mV steps the upward sweep lost Newton at slow_cold near
   1.95 V, where the amplifier's output reaches VDDA. The steps are 25 mV,
   and the figures are read from every second point, on the old 50 mV grid.
   Every first point then converges by plain Newton, also in slow_cold
   mismatch samples 10001 to 10004 and, by hand, at the four process
   crossings. The runs below are ``signoff sim`` of 022723a (ramp) and
   c409257 (nodesets) with the extracted core and the other blocks'
   schematics. The weighted count is the total iterations times the 3594
   circuit equations.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Weighted count, 022723a
        - Weighted count, c409257
        - error_lsb, 022723a
        - error_lsb, c409257
      * - tt
        - 9.99e7
        - 3.92e6
        - 0.015547
        - 0.015522
      * - slow_cold
        - 2.38e8
        - 4.11e6
        - 0.015130
        - 0.015096
      * - fast_hot
        - 9.57e7
        - 3.41e6
        - 0.018207
        - 0.018185

   The figures move by less than 4e-5 LSB, within the solver's tolerance,
   and the run logs no longer hold a transient fallback.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with the DAC core extracted, by ``make
crossings`` (``benches/crossings.toml`` adds the six corners below to the
sign-off configuration). Figures are nominal.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss, -10 C, 3.6 V
     - ff, 85 C, 3.0 V
     - ss, bcs passives, -10 C, 3.0 V
     - ff, wcs passives, 85 C, 3.6 V
     - tt, VDDD 1.08 V, VDDA 3.6 V
     - tt, VDDD 1.32 V, VDDA 3.0 V
   * - wake-up to 3 mV, us (wake)
     - 1.70
     - 0.92
     - 1.81
     - 1.45
     - 1.37
     - 1.25
   * - IREF drift -10 to 85 C, % (ref)
     - 2.08
     - 2.08
     - 1.18
     - 1.07
     - 0.71
     - 0.75
   * - IREF at 27 C, uA (ref)
     - 3.25
     - 4.92
     - 3.66
     - 4.32
     - 4.01
     - 3.99
   * - worst DNL, LSB (dac_lin)
     - 6.0e-6
     - 3.7e-6
     - 3.3e-6
     - 5.3e-6
     - 4.1e-7
     - 1.2e-8
   * - smallest step, LSB (dac_lin)
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
   * - range ratio error, % (dac_lin)
     - 0.095
     - 0.098
     - 0.118
     - 0.068
     - 0.083
     - 0.118
   * - amplifier phase margin, deg (amp_loop)
     - 86.0
     - 84.0
     - 83.9
     - 86.2
     - 85.3
     - 85.3
   * - buffer phase margin, deg (buf_loop)
     - 81.5
     - 78.7
     - 79.5
     - 80.9
     - 80.3
     - 80.3
   * - OUT deviation over CE +/- 0.15 V, mV (window)
     - 0.97
     - 0.90
     - 0.74
     - 1.16
     - 1.04
     - 0.79
   * - level shifter delay, ns (level_shifter)
     - 7.75
     - 5.20
     - 6.95
     - 5.20
     - 6.24
     - 5.27
   * - VDDD below which PD is forced, V (level_shifter)
     - 0.62
     - 0.38
     - 0.60
     - 0.40
     - 0.53
     - 0.50
   * - electrode current without VDDD, nA (failsafe)
     - 0.033
     - 0.20
     - 0.015
     - 0.23
     - 0.036
     - 0.052
   * - VDDA and VREF current without VDDD, nA (failsafe)
     - 7.2
     - 11.3
     - 5.9
     - 15.3
     - 6.8
     - 5.6

Every block worked and met every row at every crossing. One bench failed:
at ss with bcs passives, ``dac_lin`` found no operating point on ranges 5 to
7, where gmin and source stepping both failed from the deck's nodesets. The
circuit itself was sound there (a pseudo-transient operating point on range 5
gave GP at 1.98 V, GN at 0.93 V and the expected code current). ``dac_lin``
now falls back to a 10 us pseudo-transient ramp after both steppings, and
still counts a point only when the timer latch is settled, which ran the case
through. Its ss-with-bcs column comes from the sign-off's run folder rerun by
hand with ngspice, because 87 ramps there took longer than the 30 minutes that
``signoff sim`` allows (1605 s in all). The crossing stays in ``make
crossings``.

Level shifters
--------------

PD undefined without VDDD
   The latch has its pull-downs on the VDDD side only, so without VDDD the PD
   shifter kept whatever state it had, and VDDA powered first left it active.
   The PD instance is now ``level_shifter_pd``, with a 0.3 um by 40 um PMOS
   stack from VDDA to PD and an NMOS from PDB to VSS gated by PD. The stack's
   gate is on VDDD rather than VSS, which cuts its current while active from
   0.64 to 0.83 uA down to 0.19 to 0.29 uA at the three corners and
   strengthens it as VDDD falls. PD is forced when VDDD falls below 0.41 V
   (fast_hot) to 0.60 V (slow_cold) and released above 0.71 to 0.85 V.

Thermometer shifters crossing together
   With VDDD rising in 5 us under logic-high code lines, the 31 thermometer
   shifters draw up to 270 uA from VDDA while their inputs sit near the trip
   point, then flip together near VDDD = 0.76 V. At ss, -10 C and VDDA =
   3.6 V the default solver stopped there with a timestep too small at node
   VREF, which has no part in it. ``failsafe`` uses KLU, as ``balance`` and
   ``dac_lin`` do, and runs through.

Comparisons in ``let``
   ngspice reads ``<`` and ``>`` in a ``let`` line as output redirection, so
   a flag computed that way wrote a file and kept no value. Comparisons stay
   in ``if`` lines.

Supervisor
----------

Input pair's well forward-biased in power-down
   The first comparator parked its output node X at VDDA in power-down, so
   that a start with VDDD good could not trip. X is the drain of a PMOS whose
   well is tied to the tail, and with the tail off that junction conducted
   into the other half of the pair and its NMOS diode: 45 uA from VDDA in
   power-down at tt. The pair's inputs were swapped, so that "no trip" is X
   low, and X is now parked at VSS by an NMOS. Power-down current fell to
   0.4 nA.

Latch set at every release
   The first latch was set directly by PDF high with PDHB high. The
   fail-safe shifter's output falls 0.3 ns (VDDD at 1.2 V) to 2.2 ns (0.88 V)
   after the ordinary shifter's at release and rises about 1 ns before it at
   PD, and that was enough to set the latch at a release with VDDD at 0.88 V
   before the comparator had decided, and to pulse ABORT at every PD. The
   forced term now pulls FN down through four 0.3 um by 10 um NMOS in series
   into 96 fF, so it must last about 70 ns (tt) before it sets the latch. A real
   forced power-down follows VDDD over microseconds.

Ordinary PD shifter floating without VDDD
   With VDDA powered first, the ordinary PD shifter's low output floated up to
   1.1 V, because without VDDD neither of its pull-downs conducts. The
   supervisor's gates on that net then drew 255 nA from VDDA at tt, against
   the 100 nA of ``failsafe_supply``. Two weak NMOS in the supervisor,
   cross-coupled on PDH and PDHB, complete the shifter's latch, so both sides
   keep full swing and the current fell to 6.6 nA.

Timestep too small at the slow_cold trip
   The supervisor bench stopped at slow_cold with a timestep too small at node
   VREF, at the moment the comparator's output crossed the first inverter and
   began to switch the hysteresis. KLU let it run through once and stopped at
   the same point after the keepers above were added, so it was no cure. The
   input pair's wells moved from the tail to VDDA, and 13 fF on the
   comparator's output slows the edge that switches the hysteresis. Each
   change alone let the run through, and with both the bench runs without KLU
   at every corner.

Brown-out bench at the looser tolerance
   ``brownout`` costs about 3.3 CPU-minutes a corner at the default
   reltol=1e-4. With reltol=1e-3, as ``sine`` and ``loads`` run, it stopped
   with a timestep too small at tt 67 us in, as VDDD fell from 1.08 to 0.75 V
   through the comparator's trip, so the bench keeps the default.

Reductions in ``let``
   The first ``brownout`` run voided itself on ``max(abs(currents))``,
   because ngspice's ``max`` and ``min`` take two arguments. A vector is
   reduced with ``vecmax`` and ``vecmin``.

Shorter holds saved little
   The states with VDDD good are now measured over 5 us from 5 us after each
   release or step, where the electrode current has settled (the two halves of
   each window agree to 1e-7), and the gaps with PD high are shorter, so
   ``brownout`` ends at 310 us instead of 400 and ``failsafe`` at 190 us
   instead of 230. The tripped states and the states without VDDD keep their
   windows 10 to 20 us after each VDDD step and 30 to 40 us after each loss of
   VDDD. Their electrode current still falls there, by half across the window
   of ``el_mid1`` and from 0.16 to 0.12 nA across that of ``el_lost1`` at tt,
   so an earlier window would read more. The holds were never the cost. In the
   tt run of ``brownout`` at 022723a each release took about 1,000 time
   points, each trip, fail-safe power-down, return of VDDD and PD 380 to 760,
   and a held microsecond about 6, most of them at the clock's edges.
   ``failsafe`` also takes a 0.5 us maximum step instead of 0.2 us, and trap
   in place of gear (below). Weighted counts (total iterations times 6,118
   circuit equations) of ``signoff sim signoff/skomon.toml BENCH --corner
   CORNER --samples 0`` at commits 022723a and e154c42:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - 022723a
        - e154c42
        - Change
      * - brownout
        - tt
        - 2.920e8
        - 2.832e8
        - -3.0%
      * - brownout
        - slow_cold
        - 2.870e8
        - 2.791e8
        - -2.7%
      * - brownout
        - fast_hot
        - 2.838e8
        - 2.762e8
        - -2.7%
      * - failsafe
        - tt
        - 1.618e8
        - 1.279e8
        - -21.0%
      * - failsafe
        - slow_cold
        - 1.600e8
        - 1.341e8
        - -16.2%
      * - failsafe
        - fast_hot
        - 1.546e8
        - 1.223e8
        - -20.9%

   The tripped electrode current of ``brownout`` rose by 1.2 to 1.5%, after
   the shorter run before each trip, its current after the dips fell by 0.8
   to 1.2%, and its hold error reads 2e-5% instead of 0. No other figure of
   either bench moved by more than 0.5%.

Stops with looser integration
   With ``set xtrtol=7`` and a breakpoint every 50 ns over each comparator
   trip, ``brownout`` cost 30 to 32% less at tt and slow_cold, and
   ``failsafe`` cost 32 to 37% less at every corner once RANGE changed after
   VDDD had returned. Neither was kept, because small changes stopped both
   with a timestep too small: the clock's first edge moved from 3.125 to 2.0
   us, or the breakpoints' window narrowed from 2.5 to 1.8 us. The stops came
   at the comparator's trip, where the supervisor bench once stopped (above),
   at the fail-safe power-down on the fall to 0.3 V and on the rising VDDD.
   xtrtol of 2 and 4 stopped ``failsafe`` the same way, and trap stopped
   ``brownout`` at the trip with the clock moved. Gear at trtol=1 ran both
   benches through with the clock moved, and trap ran ``failsafe`` through at
   every corner with the clock moved, so ``brownout`` keeps gear and
   ``failsafe`` takes trap, both at trtol=1.

Range mirror and DAC array
--------------------------

Resistor-biased cascodes
   Cascode biases taken from resistors could not cover the 7:1 range of
   currents, because the resistor drop grows linearly while the saturation
   voltage grows as a square root. They come from low-W/L diodes carrying
   8 LSB of master current.

Units in triode
   The larger bias current pushed the NMOS units into triode, an error of
   0.13 LSB. The bias diodes were narrowed to 4 um.

Slow master lines
   A master charged by IM alone took 3.2 us (tt) and 4.2 us (slow_cold) to
   settle. A replica boost now drives 7 IM into the NMOS line and 8 IM out of
   the PMOS line until a timer charged by one LSB ends it. An RC one-shot of
   rppd and cap_cmim was tried first and spread by about 2.5 times over the
   corners. Diodes switched at their gates kicked the PMOS line by 23 mV on
   release and are switched at their drains.

Source and sink settling gap
   The plan's target of 0.3 us between sources and sinks settling is missed
   at slow_cold (0.44 us) and fast_hot (0.51 us), from a scratch bench at code
   16 on range 1, after three recorded attempts. The kick as the boost diodes
   disconnect sets it. Both settle within 2 us at every corner, and the net
   DC rows include its effect.

Mismatch samples stopped at the end of the boost
   Under mismatch, tt samples of ``balance`` and ``dac_lin`` stopped with a
   timestep of 2.5e-19 s and "trouble with node vref". Seed 1 of ``balance``
   stopped 0.81 us after the first power-down release and was rerun by hand
   from its run folder (21 s to the stop). Taking the mismatch off the timer
   and boost logic did not cure it, a 10 ns maximum step or reltol=1e-4 ran
   past it, and 0.2 pF on BOOST and BOOSTB still stopped at the same time,
   with TIMER at 1.3 V and before either boost line moved. The stop was in the
   timer's own trip: the 1 um by 0.4 um keeper closed a regenerative loop
   through the NAND and snapped TIMER to VDDA in a few ns. The keeper is now
   0.5 um by 10 um, so TIMER takes 0.26 us from 1 to 3 V instead of 0.11 us,
   and the master lines settle as before (within 0.1 mV of the old run 1 us
   after the trip). A slow BOOSTB (0.5 pF and a 10 um long pull-up) was tried
   first. It ran, but it cut the boost currents before the boost diodes let
   go, which pulled GP up by 184 mV and GN down by 127 mV. With the new keeper
   eight tt samples of ``balance`` on the schematic ran to their end, with a
   worst net DC of 0.11 LSB.

Nominal slow_cold stopped at the end of the boost
   With the weak keeper, the nominal ``balance`` at slow_cold still stopped
   1.1 us after release with reltol=1e-3 and KLU, just as BOOSTB began to
   rise; reltol=1e-4, the default solver, gmin=1e-15 or the trapezoidal rule
   each ran past it. BOOST and BOOSTB switched in 0.2 to 0.7 ns and turned the
   16 um diode switches and the replica switches at once. A 0.1 pF cap_cmim on
   each line slows both edges to a few ns, together, and the run goes
   through. GP and GN then move by at most 2.4 mV and 1.5 mV at the end of
   the boost and settle within 1.1 us, against 0.2 pF (2.7 and 1.9 mV) and a
   weaker BOOSTB pull-up (6.4 and 3.7 mV).

A digital clock could not step back
   The sequencer's clock was fed from an XSPICE digital oscillator to save the
   analog edges' timepoints (12% of a sequence). ``failsafe`` then stopped with
   "time reversal in Icarus Shim VPI", because the analog solver rejected a
   step after a clock event that Icarus had already taken. The clock is again
   an analog pulse through 1 kOhm into the input bridge.

Range ratio under mismatch
   With 4 um by 4 um range mirror units in moderate inversion, the range ratio
   error reached 2.49% on one of four tt samples, and 1.8 to 2.2% on the worst
   of 30 samples in scratch runs. The current mismatch of a unit is its
   threshold mismatch times gm/ID, so the units were made narrow and long (1.5
   um by 8 um) for a higher overdrive, which gives 1.14% on the worst of 30
   samples. Larger units (2 um by 12 um, worst 1.0%) delayed the wake-up by
   0.46 us, because IREF alone charges the mirror's gate line. The present
   units raise the gate line from 0.79 to 1.08 V and delay the wake-up by 0.07
   us (1.18 us at tt). The units are repeated instances, because the copies of
   an instance with m share one width draw, which made narrow units look worse
   than a drawn array would be.

Lean balance bench
------------------

The mismatch bench ``balance`` holds the analog core alone (``skomon_core``:
reference, DAC with the extracted array, difference amplifier and buffer) and
drives its 70 control lines at VDDA through 1 kOhm from piecewise-linear
sources. ``benches/lines.py`` writes those sources from the sequencer's table
and clock, with the level shifter's own edges (6.1 ns up and 1.3 ns down at
tt). The whole chain, with the sequencer in d_cosim, the kit cells and the
shifters, stays in ``benches/balance_chain.sp`` and in ``loads``.

Same mismatch in both benches
   ngspice draws a device's mismatch when it expands its instance, so a sample
   of the core only matches the whole chain's if the core's devices come
   first in both netlists. The core is therefore the first instance of
   ``skomon_top``, and ``skomon_top`` the first of ``skomon_chip``. With that
   order the two benches give the same LSB on every range of every sample to
   better than 1e-6.

Stopped at the end of the boost
   With the default trtol and reltol=1e-3, the lean deck stopped with a timestep
   too small as the timer tripped at the end of the wake-up boost: at tt on the
   second release, at fast_hot on the first, and on all four tt samples tried.
   The whole chain never stopped there, because XSPICE forces trtol=1 and so
   approaches the trip in steps of 3 to 5 ns, where the lean deck took 10 to
   20 ns. 50 fF on TIMERB, the default solver in place of KLU and breakpoints
   every 0.1 us did not cure it. reltol=1e-4 (131 to 137 s a sample) and
   reltol=1e-3 with trtol=1 (118 to 121 s) both ran every case through and
   agree within 2e-5 LSB on every range. The bench takes the second, the same
   settings that the chain runs with, and keeps breakpoints every 0.1 us for 3 us
   after each release.

Half the steps, with breakpoints over the trip
   The CI run of the lean sign-off cost 200.7 CPU-minutes on a slower machine,
   85 of them in the 33 balance runs at trtol=1, so the bench went back to the
   default trtol. With it, 12 of 30 tt samples stopped with a timestep too
   small, always named at node vref, some at the timer's trip and some just after
   the sine's last code edge. A 1 pF capacitor on VREF, a 0.1 pF capacitor on
   TIMERB, a keeper gated by BOOST, trtol=4 or 5 and vntol=1e-4 each moved the
   stops to other samples or events. Replacing the reference divider's three
   rppd resistors with ideal ones ran two failing samples through, which points
   at the divider's r3_cmc devices.
   Two changes together ran all 30 samples and the three corners through:
   50 fF of wire load on each divider node (VTOP and TAP), which the drawn
   divider will carry anyway, and a breakpoint every 10 ns from 0.2 to 2.5 us
   after each release, over the timer's trip at every corner. Breakpoints
   alone left two samples stopping after the sine's last edge, and the wire loads
   alone left 27. A sample now takes about 100 CPU-s instead of 168 on the
   same machine, and the nominal tt net DC reads 0.04937 LSB against 0.04918
   with trtol=1 on the same circuit.

Whole-circuit runs with the default trtol
   ngspice cuts trtol to 1 whenever XSPICE devices are present, and
   ``set xtrtol=7`` restores the default. On the whole chain that stopped every
   sine, pdcut and loads run at release or at the timer's trip until the divider
   wire loads and the same breakpoints were added. The sine then took 55 CPU-s
   instead of 92 with the same amplitude to 0.001%, but its settling time
   after a code edge read 0.45 us instead of 0.29 us, because the larger steps
   resolve OUT's edges coarsely. Only the benches that integrate current or
   average it (loads, pdcut and supply) take the default trtol, loads and
   pdcut with breakpoints over their releases from ``benches/lines.py`` (supply
   since dropped them, see "The supply bench after power-up"), and wake, sine and
   the supervisor's benches keep trtol=1. The brown-out bench stopped at the
   supervisor's trip with the default trtol even with those breakpoints, so it
   keeps trtol=1 too.

Lean bench against the whole chain
   Four tt samples (seeds 10001 to 10004, ``make balance-chain``, which runs
   ``signoff sim --samples 4 --seed 1``) were run through both benches at
   commit e4bdf91, with the cosine table, the divider wire loads and the lean
   bench's breakpoints, and the chain with the supervisor in ``skomon_top``
   before its clock-loss watchdog was added. Net DC in LSB, lean minus chain:

   .. list-table::
      :header-rows: 1

      * - Seed
        - Range 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
      * - 10001
        - +0.0041
        - +0.0030
        - +0.0037
        - +0.0041
        - -0.0006
        - +0.0002
        - +0.0008
      * - 10002
        - +0.0040
        - +0.0031
        - +0.0037
        - +0.0042
        - -0.0006
        - +0.0001
        - +0.0008
      * - 10003
        - +0.0043
        - +0.0031
        - +0.0038
        - +0.0042
        - -0.0006
        - +0.0002
        - +0.0008
      * - 10004
        - +0.0041
        - +0.0031
        - +0.0038
        - +0.0041
        - -0.0006
        - +0.0002
        - +0.0008

   The difference is nearly the same for every seed, so it comes from the drive
   of the lines and the solver settings rather than from mismatch, and the
   lean bench reads up to 0.0043 LSB less negative than the chain (the plan
   allows 0.01 LSB). The LSBs of the two benches agree within 0.020%, because
   the supervisor's load on VREF moves the reference slightly. The worst range
   of these samples read 0.0438 to 0.1124 LSB lean and 0.0481 to 0.1165 LSB
   chain. The watchdog adds no device on EL, but the chain was not
   rerun with it.

Loads
-----

Loads bench
   ``loads`` runs five full sequences in one transient, each released 250 us
   after the last: the Randles cell on range 7, 10 kOhm on range 1, a short on
   range 7, an open on range 7, and 10 kOhm on range 1 again. The electrode is
   off chip, so the Randles cell and the resistor are plain R and C. The
   Randles cell (1 kOhm in series with 150 nF parallel to 100 kOhm) models a
   1 mm2 neuromuscular electrode with 15 uF/cm2 of double layer, after the
   electrode-tissue interface model in Donfack's thesis, section 2.3.4. Range
   7 is used because it gives the cell 53 mV peak at EL. Each load is
   connected by a bench switch of 0.1 Ohm that changes state only in
   power-down, 10 us after PD is asserted, and the open is the state with
   every switch off. The current is taken in the load, and the amplitude is
   the 10 kHz component of OUT over the second sine period. The bench uses
   the settings of ``balance``, and a run took 6.6 to 8.1 CPU-minutes in six
   runs over the three corners. Figures are nominal, with the DAC core
   extracted, from ``signoff sim`` at each corner:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - Randles cell, amplitude (V)
        - 0.2130
        - 0.1720
        - 0.2619
      * - Randles cell, against 4 x 1005.7 Ohm x 15 LSB (%)
        - 1.10
        - 1.05
        - 1.09
      * - 10 kOhm, amplitude (V)
        - 0.3014
        - 0.2434
        - 0.3710
      * - short, amplitude (mV)
        - 0.58
        - 0.49
        - 0.59
      * - open, amplitude (V)
        - 1.70
        - 1.45
        - 1.93
      * - 10 kOhm after the open, against 4 x 10 kOhm x 15 LSB (%)
        - 0.89
        - 0.80
        - 0.95
      * - net DC, Randles cell, 10 kOhm, short, 10 kOhm after the open (LSB)
        - -0.0045, -0.0510, -0.0064, -0.0517
        - -0.0042, -0.0539, -0.0067, -0.0545
        - -0.0047, -0.0538, -0.0065, -0.0545

   The 10 kHz impedance of the Randles cell is 1005.7 Ohm. Both amplitude
   errors include the staircase's 1.04%. The switch alone would give the
   short 21 uV at OUT. The rest of its 0.58 mV was not traced, and CE moves
   by 5.3 mV peak there across the bench's 100 Ohm source resistance. Into the
   open, OUT swung from 0.06 to 2.74 V over the second sine period at tt,
   against 0.96 to 1.56 V into 10 kOhm. The measurement that follows into
   10 kOhm differs from the one before the open by less than 0.01% at every
   corner.

Power-down in the middle of a sine
   ``pdcut`` asserts PD in the middle of phase 8 of the first sine period, on
   range 1 into 10 kOhm, where the running sum of (code - 16) has reached its
   peak of 77 LSB cycles (481 LSB us). The charge is taken in the load from
   release to 48.75 us after PD, and the run prints nothing unless the load
   current stays below 0.001 LSB over the last 10 us. The charge was 475.9,
   475.2 and 476.7 LSB us at tt, slow_cold and fast_hot (237.0, 191.2 and
   292.0 pC), of which the tail after PD was -0.23, -0.20 and -0.27 LSB us.
   The remaining 5 LSB us below 481 were not split further. The net current
   of -0.05 LSB that ``balance`` shows on range 1 accounts for about 3 of
   them over the 61 us from release to PD. The charge scales with RANGE. Each
   run took under one CPU-minute.

Sequencer and model
-------------------

READY was low in a test-code measurement
   Once READY marks the sine alone, it stays low in a measurement released
   with TEST_EN high. The ``failsafe`` bench, which runs on test code 31,
   judged the restart after VDDD returned partly by READY and would have
   printed nothing. The restart is now judged by the electrode current alone:
   code 31 on range 1 and 7.02 times that on range 7 (7.45 uA at tt).

Zero-width READY pulse on a PD at the starting edge
   In the first run of the sequencer testbench around the model, 17 of 600
   measurements reported a sine that started 0 edges after release. In each,
   PD rose at the very clock edge that starts the sine. The model passes PD
   to the sequencer through one continuous assignment, so the register took
   the edge first and READY rose and fell again in the same time step. The
   testbench now checks the start only when PD is still low, and counts such
   a sine as cut by PD.

Unknown code after the model's first release
   The model's own testbench declared PD high, released it after 1 us and
   read the current of test code 0 on range 1. It read 0 instead of -16 LSB.
   A value given in a declaration makes no edge, so the sequencer's
   flip-flops were never reset and the code stayed unknown until the next PD
   edge. The testbench now raises PD at time 0 in its initial block, and the
   model's guide tells users to do the same or to hold PD across a CLK edge.
   The reset test raises PD the same way, and from PD low at power-up it
   asserts a 1 us PD pulse.

TEST_EN sample cleared by PD
   The first form of the TEST_EN sample was a flip-flop cleared by PD and
   loaded at the edge on which the release synchroniser rose. A release inside
   that edge's recovery window could let the synchroniser take the edge while
   the sample kept its cleared value, and the measurement would then run no
   sine with TEST_EN low. The sample now runs freely like the RANGE samples,
   so the start edge always reads TEST_EN from the edge before it, and only
   the release synchroniser sees the release near an edge.

Range read at READY's rise in the same time step
   The first run of the new logic bench reported "range changed while the
   sine runs" at every code of the sine in the directed case with RANGE
   changed 0.5 ns after edge 1. The bench read the range lines at READY's rising edge, in the same
   time step in which the range register took its value, and got the pins'
   range. The bench now reads the range 2 ps after READY rises.

Code 0 and an EL pulse before the first clock edge
   The tt ``sine`` run showed a pulse of -8 uA peak and about 20 ns on EL at
   the first rising CLK edge (3.13 us) while PD was still high, -0.085 pC in
   all. The sequencer's thermometer lines stood at code 0 until that edge and
   then rose to code 16, so 16 source units moved from their dump switches to
   EL and charged their cascode nodes from 0.17 V to 1.5 V. A ``$display`` in a
   copy of the sequencer read pd = 1 with running and code unknown at 1 ns.
   Icarus gets PD high before the sequencer's processes start, so the
   asynchronous reset sees no edge until the first CLK edge runs it, and the
   co-simulation holds its outputs at their initial 0 meanwhile. The
   free-running TEST_EN, RANGE and FREQ samples take no part, because the code
   does not depend on them while PD is high. With the sequencer's PD input
   raised from 0 at 12.5 ns instead, the same pulse moved to 12.5 ns and the
   first CLK edge moved nothing. A chip is cleared by the PD level, so the
   pulse belongs to the simulation, and the datasheet explains it below the
   timing diagram. That diagram took its code from the electrode current and
   showed the pulse and every step's transient as code changes. Its code is now
   counted from the sequencer's own lines (``sine_code.dat``), and the
   electrode current has a trace of its own.

Sign-off cost
-------------

Weighted counts
   The CI cost report gates on each ngspice run's total Newton iterations
   times its circuit equations, from ``rusage totiter equations`` at the end
   of every deck, because those counts repeat on any machine and under any
   load, and device evaluation is most of a run's CPU. A lean balance sample
   has about 3,400 equations and a whole-chain bench about 6,100, so a
   whole-chain iteration weighs nearly twice as much. The baseline is
   commit 8dfcd04 with only the ``rusage`` lines added to its decks, run by
   ``signoff run`` on both configurations: 1.1876e10 in all, 5.725e9 of it in
   the 33 balance runs. ngspice's own ``rusage time`` and ``elapsed`` are
   wall-clock times (21.0 s against 10.1 s for the same deck sharing a core
   with a busy loop), so no bench's CPU time is measured on its own.

Pricing on one sequence
   Each lever on the balance deck was priced on its first sequence alone
   (range 1, tt, nominal, 270 us), with the weighted count and the sequence's
   net DC:

   .. list-table::
      :header-rows: 1

      * - Deck
        - Iterations
        - Equations
        - Net DC (LSB)
      * - 8dfcd04: gear, breakpoints every 10 ns, buffer
        - 6937
        - 3598
        - -0.0494
      * - trapezoids
        - 6016
        - 3598
        - -0.0487
      * - trapezoids, no buffer
        - 5850
        - 3421
        - -0.0490
      * - trapezoids, 20 ns
        - 4877
        - 3598
        - -0.0490
      * - trapezoids, 40 ns
        - 4592
        - 3598
        - -0.0473
      * - gear, no buffer, 10 ns
        - 6749
        - 3428
        - -0.0494
      * - gear, no buffer, 20 ns
        - 5659
        - 3428
        - -0.0494
      * - gear, no buffer, 20 ns from 0.3 to 1.6 us
        - 5349
        - 3428
        - -0.0494
      * - same, reltol=2e-3
        - 4685
        - 3428
        - -0.0493
      * - same, trtol=10, 12 and 15
        - 4962, 4857, 4628
        - 3428
        - -0.0494, -0.0494, -0.0492

   The buffer bears on no net DC figure, because it draws nothing from EL,
   so the lean bench loads IBBUF with the buffer's bias diode and leaves the
   buffer out. The sampling capacitor stays, ahead of the core, so that
   every sample still draws the core's mismatch in the whole chain's order.

Trapezoids stopped mismatch samples
   With trapezoidal integration the 30 tt samples stopped with a timestep too
   small, named at node vref: sample 17 in the last sine (1634.6 us), and with
   damping (xmu=0.45) samples 2 and 21, 0.5 us after the last release and at
   the first timer trip (21.04 us). Gear ran sample 17 through. The bench
   keeps gear. ``reltol=2e-3`` stopped sample 15 at its first trip
   (21.02 us), and stopped ``loads`` at tt, so every long bench keeps
   reltol=1e-3. Trapezoids in ``loads`` stopped at once with a time reversal
   in the Icarus interface.

Breakpoints over the trip
   The wake-up timer trips 0.52 to 1.06 us after a release at tt (samples 1,
   4, 17 and 20, all ranges), 0.63 to 1.27 us at slow_cold and 0.43 to
   0.87 us at fast_hot, earliest on range 7. After a breakpoint ngspice takes
   a tenth of the gap to the next one as its step, so the 10 ns spacing put
   about 4.5 points in every 10 ns of the window, half of a sample's time
   points. The breakpoints are now 20 ns apart from 0.3 to 1.6 us after each
   release, for every deck that takes them (balance, slow_sine, loads,
   pdcut and the model's sine, and then supply, which no longer does). All 30 tt samples and the three
   corners ran through, and every sample's net DC moved by less than 8e-5 LSB
   (run of ``signoff sim signoff/skomon.toml balance --samples 30`` with gear
   and the window above, 37,200 iterations a sample against 47,800).
   ``loads`` at tt went from 62,906 to 56,191 iterations with the same
   figures to 3e-5 LSB.

trtol=10 in balance
   With trtol=10 on top, a second run of the 30 samples and the three
   corners ran through at 33,900 iterations a sample, and every sample's net
   DC stayed within 2.2e-4 LSB of 8dfcd04's (worst sample 14, 0.1553 LSB in
   both). The corners read 0.0494, 0.0514 and 0.0505 LSB. A third run with a
   5 us maximum step in place of 2 us took 1% fewer iterations, ran every
   sample through and moved no sample's net DC by more than 1.0e-4 LSB
   (worst sample 14, 0.15533 LSB). trtol=12 with that step, and trtol=15
   alone, each stopped one or two samples within 15 us of the last release.
   ``loads`` took
   ``set xtrtol=10`` too: 52,727, 51,726 and 52,634 iterations at tt,
   slow_cold and fast_hot against about 56,000, with its figures within
   1e-4 LSB and 0.01% of those at xtrtol=7. At xtrtol=15 it stopped at
   slow_cold and fast_hot. reltol=1e-3 stopped ``brownout`` at every corner
   and ``failsafe`` at tt, both at node vref.

Lean bench against the chain after the levers
   ``make balance-chain`` was run again on seeds 10001 to 10004, the chain as
   at commit 3a10889 and the lean bench with the buffer left out, the 20 ns
   breakpoints from 0.3 to 1.6 us and trtol=10 (commit e987c14). Net DC in
   LSB, lean minus chain:

   .. list-table::
      :header-rows: 1

      * - Seed
        - Range 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
      * - 10001
        - +0.0041
        - +0.0031
        - +0.0039
        - +0.0042
        - -0.0005
        - +0.0002
        - +0.0009
      * - 10002
        - +0.0041
        - +0.0032
        - +0.0039
        - +0.0043
        - -0.0005
        - +0.0003
        - +0.0009
      * - 10003
        - +0.0044
        - +0.0032
        - +0.0039
        - +0.0042
        - -0.0005
        - +0.0003
        - +0.0009
      * - 10004
        - +0.0042
        - +0.0031
        - +0.0039
        - +0.0042
        - -0.0005
        - +0.0003
        - +0.0009

   The worst difference is 0.0044 LSB against 0.0043 before the levers, and
   the worst range of these samples read 0.0437 to 0.1123 LSB lean and 0.0481
   to 0.1165 LSB chain. The chain's figures equal those at e4bdf91.

The DAC table of the model benches
   The model benches took their DAC table from a whole-code DC sweep that
   fell back on stepping at many points: 18,875 iterations at tt and up to
   62,000 at slow_cold, where ``dac_lin``'s sweep in eighths takes 8,102.
   ``model`` and ``model_dac`` now run ``dac_lin.sp`` itself and read its
   current line. The planted fault ``range_x2_x4_swapped``, caught by
   ``model_dac``, reran the old sweep at every corner (3.8e8 of the
   baseline). Sweeping in sixths of a code to save points failed Newton on
   every range and halved to twelfths, 17,044 iterations at tt, so
   ``dac_lin`` keeps eighths.

The model's transistor sine
   The ``model`` bench reads only the amplitude of its transistor sine, so
   its copy of the sine deck takes trtol=10 over breakpoints after the
   release, where the ``sine`` bench keeps trtol=1 for its settling figure.
   At xtrtol=7 the copy took 12,862 iterations at tt against 18,064, with the
   same transistor amplitude (0.29361 V), and xtrtol=10 took 4 to 6% fewer
   again at every corner, with the model's agreement within 0.0005%.

Smaller levers on the whole chain
   ``pdcut`` and ``supply`` take ``set xtrtol=10`` as ``loads`` does (4 to 6%
   fewer iterations, the cut-sine charge and both currents unchanged to four
   digits at every corner). ``wake`` takes a 0.2 us maximum step in place of
   0.1 us, 13 to 15% fewer iterations with the wake-up time unchanged to
   1e-5 us at every corner, because the steps around the release are set by
   the circuit and the maximum step only bounds the quiet tail before the
   final value. ``sine`` integrates by trapezoids: 14,875, 15,351 and 15,250
   iterations at tt, slow_cold and fast_hot against 18,064, 17,385 and
   18,008, with the amplitude unchanged to 0.003% and the LSB to 0.002%. Its
   reported settling time after a code edge reads 0.309, 0.339 and 0.278 us
   against 0.295, 0.334 and 0.257 us with gear, so that figure resolves no
   better than about 20 ns. A 0.5 us maximum step in ``sine`` saved only
   6.5% and moved the amplitude by 0.018%, so it was not taken. Removing the
   1 kOhm source resistors from ``dac_lin``'s lines, which carry no current
   in a DC sweep, cut 68 equations but cost 16% more iterations at fast_hot,
   for no net saving, so it was not taken either.

The supply bench after power-up
   ``supply`` now starts with the supplies at 0 V and holds PD for 150 us
   (above), so it runs at all three corners. Its clock runs for one rising
   edge before the release and two after it, because with TEST_EN high no
   other edge moves a line and each edge costs some 16 steps after its
   breakpoint. With the breakpoints over the timer's trip it counted 5,454,
   5,601 and 5,274 iterations at tt, slow_cold and fast_hot (1.000e8 with
   6,124 equations, at the bench's limit), of which the breakpoints took
   about 250 timepoints a run. Without them it counted 4,910, 5,168 and
   4,689 iterations (9.04e7), against 9.09e7 for the two runs of the old
   bench, and the wake-up read 1.33, 2.14 and 1.16 us against 1.35, 2.12
   and 1.17 us with them. The sweep's 24 runs and 40 other runs of
   power-ups like it at the three corners, none with those breakpoints, all
   ran through. The power-down
   current, read after the hold rather than from the operating point, reads
   5.87, 5.28 and 13.84 nA against 5.78, 5.19 and 13.80 nA, and the active
   current and the LSB are unchanged to five digits. With ``set xtrtol=10``
   the slow_cold wake-up after power-up read 2.14 us against 2.09 us at the
   forced trtol=1, a resolution that the 5 us limit allows, so the bench
   keeps it.

Levers tried for the open case's room
   Stopping the clock wherever it moves no line was tried on two more
   benches at tt, and looser steps on ``wake`` at every corner; none was
   taken. ``brownout`` with the clock running only
   around its four releases counted 44,391 iterations against 46,284 (4%),
   with its currents within 1% (electrode at 0.75 V on range 1, 0.374
   against 0.376 nA). ``pd_electrode`` with a single clock edge, all of it
   in power-down, stopped with a timestep too small at 40.6 us, named at node
   vref, on the ramp of EL from VSS to CE; with its clock it counts only
   3,149 iterations. ``wake`` with ``set xtrtol=10`` and a 3 us maximum step
   counted 5,327, 5,658 and 5,241 iterations at tt, slow_cold and fast_hot
   against 8,525, 8,923 and 8,088, but its slow_cold wake-up read 1.93 us
   against 1.55 us. OUT overshoots there by 2.994 mV at 1.89 us after the
   release, 6 uV inside the 3 mV band, and the coarser steps put the peak at
   3.113 mV. So ``wake`` keeps trtol=1 and its 0.2 us step, and its
   slow_cold figure would read about 1.9 us for an overshoot a few uV larger.

The clock-loss watchdog, first cut (kept out of the circuit)
   The watchdog sits in the supervisor: a rising-edge pulse from the clock's
   own shifter (``level_shifter_clk``) empties a timing capacitor, a timer
   charges it, and a comparator sets the latch through CLKLOSS. Runs of
   ``watchdog.sp`` (supervisor, PD and clock shifters alone) on the
   schematic gave these times from the last rising edge to PDA, the same
   stopped high and low:

   - charged from VREF through six rhigh units onto 3.75 pF, tripped at the
     divider's REF tap (0.75 VREF): 36.8, 55.0 and 21.8 us at tt, slow_cold
     and fast_hot;
   - a quarter of the bias current charging 2.7 pF against half the bias
     current across six rhigh units, which takes nothing from VREF: 37.0,
     55.3 and 23.0 us (the last with 2.8 pF);
   - reset to VREF and discharged by a quarter of the bias current against
     the bias chain's second tap: 40.2, 62.9 and 22.6 us, wider because the
     quarter came from a longer device rather than from series units.

   One rhigh unit reads 1.12, 1.52 and 0.735 MOhm at the three corners and
   cap_cmim moves 10% either way, so any rhigh-cap_cmim time spreads 2.5
   times, against 3 for 20 to 60 us: about 9% of margin at each end. An
   ordinary level shifter toggling at 160 kHz drew 19 nA from VDDA, so the
   clock's shifter is held still by the host's PD on its logic side. The
   supervisor's current read 1.88 uA at fast_hot against 2 uA.

   Without wire loads on Q and QB, ngspice flipped the set-dominant latch
   in one long step at slow_cold just after a release, with no set input
   high (20 fF on each: 15 of 15 perturbed runs held). Stops with 'timestep
   too small' are the open problem. Perturbed runs (maximum step and PD edge
   time varied): the unchanged supervisor deck 0 of 12 at fast_hot; the
   same deck with the watchdog 3 of 12; the chain's sine at tt 0 of 4
   unchanged and 3 of 5 with the VREF-charged timer, and 0 of 6 with that
   timer fed from its own ideal 1.26 V source. The VREF-free timer still
   stopped 8 of 33 whole-circuit and short runs, at clock edges and at the
   trip. With first-order steps only (maxord=1) even the unchanged
   supervisor deck stops at the host's PD edge while the latch is set, and
   passes with every rhigh replaced by an ideal resistor, which points at
   the r3_cmc devices under the first-order step that follows a breakpoint.
   abstol=1e-11, chgtol=1e-16, reltol=1e-3, trapezoids, itl4=100, gmin,
   rshunt and trtol each helped one deck and not another.
   Because of these stops the first cut is not in the circuit: the
   supervisor's CLKLOSS input is still tied low, and the watchdog stays in
   signoff/pending. None of these runs is part of a sign-off; the figures come
   from hand runs and ``signoff sim`` runs of the cut's own decks on the
   schematic.

The clock-loss watchdog, second cut (kept out of the circuit)
   The second cut, kept outside the circuit like the first, adds 20 fF wire
   loads on the comparator's second stage (WZ) and on CLKLOSS, and opens the
   clock shifter's pull-down legs with the supervisor's PDB. Every figure
   here is from the schematic, by hand runs and ``signoff sim`` of the
   cut's decks; none is part of a sign-off.

   The stops are NaN. With ``set ngdebug`` the failing step's solution is
   NaN at every node, so ngspice names the first node it checks, which is
   VREF in these decks (PDIN or a driver node when VREF is fixed). In the
   runs looked at, NaN came back at every smaller step from the same point,
   so a step that meets it ends the run with 'timestep too small'.
   In ``watchdog.sp`` at fast_hot the first step after the release's
   breakpoint gave NaN while the circuit sat still in power-down. Tying the
   enable under the leg whose pull-down was on (about 1e-8 V across it,
   above the gated-off enable at 10 mV) to VDDA let the run through;
   tying the other one on passed the release and stopped at a clock edge
   at 184.4 us. A copy of the kit's model cards with the induced gate noise
   switched off (``swign = 0``) stopped at the same time. A lone NMOS at
   those voltages through the same breakpoint ran through, so the device
   that returns NaN is not found.

   With the wire loads alone (before the PDB-enabled legs), ``supply`` at
   tt stopped on the first step after the clock edge at 128.125 us, after
   steps at the 0.2 us maximum. With maximum steps of 0.15 to 0.25 us (four
   runs each) the same circuit ran through, and so did it with an ideal
   resistor for the six rhigh units of TH, with one charging device for the
   four series units, and with both: 16 of 16. In the same full run the
   model bench's whole-circuit sine at slow_cold ran to its end, but in the
   first 2.5 ns step after the clock edge at 128.125 us the latch flipped
   with CLKLOSS and TRIP at 0, so the macro powered down and
   model_agreement read 1.4e6 %. Neither stop nor flip has a fix yet.

   Perturbed ``watchdog.sp`` runs (maximum step 0.1 to 0.5 us times PD edges
   of 5, 6 and 7 ns, 18 runs a case, tt unless named):

   .. list-table::
      :header-rows: 1

      * - Case
        - Stopped
      * - first cut
        - 4; 0 at slow_cold; 0 at fast_hot
      * - ideal 6.72 MOhm for the six rhigh units of TH
        - 0
      * - CLKLOSS not wired into the latch (no trip)
        - 0
      * - VREF from an ideal source instead of 100 Ohm
        - 0
      * - ideal 2.7 pF for the timing cap_cmim
        - 8
      * - 20 fF on WZ and CLKLOSS
        - 0; 0 at slow_cold; 1 at fast_hot
      * - 150 fF instead of 20 fF on Q and QB, with the above
        - 1
      * - one device in place of each series stack
        - 5
      * - no TH resistor: timing capacitor on the bias chain's foot,
          compared with VREF
        - 5; 3 with one charging device
      * - options on the first cut: trap, gmin 1e-11, abstol 1e-10 with
          vntol 1e-5, rshunt 1e10, reltol 1e-3, pivtol 1e-11, pivtol 1e-9,
          KLU
        - 2, 4, 2, 3, 4, 2, 4, 4

   Whole-circuit runs did not follow the short bench. ``signoff run
   signoff/skomon.toml`` with the wire loads stopped in 8 of 33 runs
   (failsafe at tt, supervisor at fast_hot, supply at tt, loads at tt and
   fast_hot, clockstop at every corner), and ``signoff sim`` of the same
   benches with the PDB-enabled legs stopped in 9 of 21 (clockstop and
   loads at every corner, brownout at fast_hot, supervisor at tt, watchdog
   at fast_hot). The watchdog times that ran read 37.2 and 55.5 us at tt and
   slow_cold in the second set and 22.1 us at fast_hot in the first.

   The same run found a real fault. After a brown-out trip at VDDD = 0.75
   V the clock's shifter kept toggling, and at slow_cold its leg could not
   flip the latch PMOS with 0.75 V of gate drive, so VDDA drew 3.8 uA on
   range 1 and brownout_supply read 5.16 uA against 3. With the legs
   opened by PDB it read 1.11 uA.

The clock-loss watchdog, third cut (kept out of the circuit)
   The third cut puts 20 fF wire loads on every high-impedance node of the
   watchdog (RST, TH, WT, WM, WX, WZ, CLKLOSS and the series units' inner
   nodes) and on the clock shifter's inner nodes. ``signoff sim`` of the
   chain benches and the short benches on the schematic stopped in 4 of 21
   runs, against 9 of 21 for the second cut: clockstop at every corner and
   failsafe at tt (152.8 us); loads, supply, brownout, supervisor and
   watchdog ran through at every corner.

   Every clockstop run stops at the trip itself. The chain benches run at
   reltol=1e-3 with xtrtol=10, so at tt the steps stayed at the 0.2 us
   maximum while the comparator's second stage fell by 1 V a step, and the
   run stopped on the step on which CLKLOSS began to rise (this run was
   not repeated with ``set ngdebug``). With a 0.05 us maximum
   step clockstop ran through at tt (charge 565.9 LSB us against 952.5,
   ABORT at 0.0002 of vddl through the 144 kHz sequence, trip 38.0 us after
   the stop) and at slow_cold, and stopped at the trip at fast_hot. That tt
   run counted 37,713 Newton iterations on 6,457 equations (2.4e8), so
   three corners alone would take more than the 6.3e8 that the 0.75 target
   leaves. At slow_cold the trip came about 56 us after the stop and the
   load current was still 0.67 nA at the deck's end of 350 us, so the deck
   needs a later end there. With reltol=1e-4 and no xtrtol the tt run also
   ran through, in about three times the wall time.

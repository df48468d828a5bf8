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
   the wake-up timer latch between its states. The old compliance bench
   converged only this way. The DC benches run ``optran 1 1 1 0 10u 0`` in
   their control block, which turns the fallback off, so a failed point
   leaves empty vectors that the bench counts. The option spelled as
   ``.options optran`` is accepted and does nothing.

Newton lost from zero
   Started from zero, Newton drove the source cascode nodes tens of volts
   below ground, and every operating point of the DAC needed gmin and then
   source stepping, about 6 s each. Nodesets on the bias lines and the unit
   nodes let plain Newton converge at every code at tt, in about 0.25 s. At
   slow_cold 64 of the 224 points still go through gmin stepping, which
   converges. The nodesets on the timer latch also place it in the settled
   state, which the bench checks.

Long transients
   A balance sample, seven full sequences with the sequencer in d_cosim, took
   12.5 minutes of CPU at ``reltol=1e-4``. XSPICE forces ``trtol=1``, so the
   time goes to the code edges rather than to the maximum step, and a 0.5 us
   maximum step saved nothing. The balance bench sets ``reltol=1e-3`` with KLU,
   which halves its time and moved the worst net current by 0.001 LSB at tt.
   Without KLU the looser tolerance stopped at power-down release.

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

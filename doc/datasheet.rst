Skomon electrode-contact monitor
================================

Skomon is an analog hard macro on IHP SG13G2 for an implantable
neuromuscular stimulator. Between stimulation pulses you release its power-down,
and it drives a charge-balanced stepped sine of current into one electrode,
amplifies the electrode voltage against the counter electrode for the chip's
ADC, and powers down again when you assert PD. From the release of PD after a
long power-down, OUT is settled within 3 mV in less than 2 us at every corner,
and in less than 2.2 us once PD has been high for 150 us after power-up or
after an open electrode.

The DAC's reference current is the drain current of an sg13_hv NMOS whose gate
sits near its zero-temperature-coefficient (ZTC) voltage. An rppd divider takes
that voltage from the 1.26 V reference on VREF, and an rppd source resistor
halves the device's remaining drift, so the current moves by at most 2.1% from
-10 to 85 C at any process corner. Nothing is trimmed, so the LSB of range 1
spreads from 0.40 uA at slow_cold to 0.61 uA at fast_hot. Because OUT is
proportional to the LSB, calibrate the reading against a known impedance of
your own if you need absolute values. A range mirror scales it to an LSB of 0.5 uA times RANGE, a
thermometer-coded array of 31 cascoded PMOS sources steps the electrode
current, and a cascoded NMOS sink of 16 units removes mid-scale, so the
electrode receives (code - 16) LSB. A two-stage Miller op-amp with a gain of 4
and a folded-cascode buffer give OUT = VREF + 4 (V(EL) - V(CE)) into the ADC's
2 pF sampling capacitor.

Every analog device is 3.3 V sg13_hv MOS, rppd, rhigh or cap_cmim. The
sequencer is synthesised on sg13g2_stdcell at 1.2 V, and 36 sg13_hv level
shifters carry its lines and PD into the analog supply. A supervisor on VDDA
powers the analog part down and raises ABORT when the logic supply sags while
PD is low.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     - supply
     - 0 V
     - common ground
   * - VREF
     - input
     - 1.26 V
     - reference voltage from the chip, also the centre of OUT
   * - EL
     - analog
     - 1.0 to 2.0 V
     - working electrode, current output and sense input
   * - CE
     - analog
     - 1.5 V
     - counter electrode, sense input only (held by the chip)
   * - OUT
     - output
     - 0.66 to 1.86 V
     - VREF + 4 (V(EL) - V(CE)), buffered, for a 2 pF sampling capacitor
   * - CLK
     - input
     - VDDD
     - 160 kHz, one sine phase every 2^FREQ cycles (10 kHz / 2^FREQ sine);
       it must run while PD is low
   * - PD
     - input
     - VDDD
     - 1 powers everything down at once and resets the sequencer, 0 starts a
       measurement at once
   * - RANGE[2:0]
     - input
     - VDDD
     - LSB = 0.5 uA x RANGE, 0 keeps the DAC off
   * - FREQ[2:0]
     - input
     - VDDD
     - each sine phase lasts 2^FREQ clock cycles
   * - TEST_EN
     - input
     - VDDD
     - 1 selects TEST_CODE whenever no sine runs, and 1 at the first CLK edge
       after release runs no sine
   * - TEST_CODE[4:0]
     - input
     - VDDD
     - static code while TEST_EN is 1 and no sine runs
   * - READY
     - output
     - VDDD
     - 1 exactly while the sine runs
   * - ABORT
     - output
     - VDDD
     - 1 from a supervisor trip (VDDD low, or lost, while PD is low)
       until PD rises; the analog part is powered down meanwhile

Operation
---------

A measurement starts when you release PD. The analog blocks start at once, and
the DAC takes its code and range straight from the pins. The release is
synchronised by two flip-flops, and the sine starts on the second rising CLK
edge after it. The sequencer steps two periods of a 16-phase sine, each phase
2^FREQ clock cycles long, with codes 31, 28, 24, 19, 13, 8, 4, 1, 1, 4, 8, 13,
19, 24, 28, 31. They are 16 + round(15 cos(2 pi (k + 1/2) / 16)), a cosine
sampled in the middle of each phase, whose mean is exactly 16 and whose running
sum of (code - 16) is symmetric about zero, so the electrode's double layer
carries no offset from a measurement. READY is high while the sine runs. The
DAC then holds code 16 until you assert PD again.

The sequencer follows these rules:

#. While PD is high, the macro is powered down, the range lines are 0 and
   READY is low.
#. Whenever no sine runs, the DAC takes its code from the pins at once, which
   is TEST_CODE while the TEST_EN pin is high and code 16 otherwise. The range
   follows the RANGE pins at once.
#. TEST_EN is sampled at the first rising CLK edge after the release. If that
   sample is high, no sine runs until the next release.
#. RANGE and FREQ are sampled at every rising CLK edge. The sine starts on the
   second rising edge after the release, or, if the RANGE or FREQ samples of
   the two edges before it differ, on the first later edge at which both
   agree. It runs at that range and FREQ, and READY rises with it.
#. The sine lasts 32 codes of 2^FREQ clock cycles each. On the
   (32 x 2^FREQ)th edge after its start the code returns to the pins' code
   and READY falls. No second sine runs before the next release.
#. Only PD and the supervisor cut a sine. A change of RANGE, FREQ, TEST_EN or
   TEST_CODE while the sine runs takes effect when it ends, so every sine that
   is not cut sums (code - 16) to exactly zero.
#. A pin that changes on a sampling edge itself can be taken at its old or its
   new value.

Set RANGE, FREQ and TEST_EN before you release PD and leave them alone until
the second edge. A RANGE or FREQ change in the cycle before the first rising
edge after the release delays the sine by one cycle and leaves the DAC at code
16 meanwhile. A change between the first and the second edge does not delay it,
and the sine runs at the RANGE and FREQ sampled at the first edge, although the
range lines follow the pins until it starts.

.. list-table:: Timing of a measurement at 160 kHz
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time after the release of PD
   * - analog on, code 16 or TEST_CODE on the DAC
     - a few gate delays
   * - OUT settled within 3 mV (test code 31, range 1, 10 kOhm)
     - the wake-up row of the electrical characteristics
   * - TEST_EN sampled
     - first rising CLK edge, 0 to 6.25 us
   * - sine starts, READY rises
     - second rising CLK edge, 6.25 to 12.5 us, with RANGE held
   * - sine ends, code 16, READY falls
     - 32 x 2^FREQ clock cycles (200 us at FREQ = 0) after READY rose

Each code takes effect about 10 ns after its rising CLK edge, and OUT then
settles within 3 mV of its level late in the phase in 0.30 us at tt,
0.35 us at slow_cold and 0.27 us at fast_hot (``sine``, figure
``phase_settle_us``, worst of the 16 phases of the second period). Sample OUT
once a phase in its second half, for example on the falling CLK edge, 3.1 us
after the code edge. A sample taken within 0.5 us of a rising edge can catch
the step.

.. figure:: timing.png

   A measurement on range 1 into 10 kOhm at tt: the host's pins, READY, ABORT,
   the code that the sequencer drives (the number of its thermometer lines
   above VDDD / 2), the electrode current and OUT. The run is one ``sine``
   run at tt on the whole circuit (DAC core extracted, other blocks from
   their schematics), drawn by ``make plots`` or by
   ``python3 benches/plots.py timing``.

The code reads 0 until the first rising CLK edge at 3.125 us and then steps to
16 while PD is still high. At that step EL carries a pulse of -8 uA peak and
about 20 ns, -0.085 pC in all (0.17 LSB us on range 1), because 16 source
units move from their dump switches to EL and charge their cascode nodes from
0.17 V to the electrode voltage. Both come from the simulation's start, not
from the circuit. In the co-simulation, PD is already high when the sequencer's
processes start, so its asynchronous reset sees no rising edge, and the
sequencer's state stays unknown until the first CLK edge runs the reset. The
co-simulation holds the thermometer lines at 0 meanwhile. A chip is cleared by
the PD level itself, so its code lines stand at code 16 (or TEST_CODE) as soon
as VDDD is up, and the first CLK edge moves nothing. No figure includes this
pulse, because every whole-circuit bench takes its figures from 10 us on, apart
from the power-up charge of ``failsafe``, which keeps VDDD off until 50 us.

Charge of this kind does reach the electrode on a chip whenever the code lines
change with PD high. This happens once when VDDD comes up and the level
shifters settle, and again whenever you change TEST_EN or TEST_CODE during
power-down. A unit that moves from its dump switch to EL takes about 5 fC from
it, against the 25 pC that the net DC limit of 0.25 LSB allows over a
measurement on range 1.

Power-down cuts a sine
~~~~~~~~~~~~~~~~~~~~~~

PD acts at once whatever the clock does, because it is the one control that
stops the DAC even with a stopped clock. A PD asserted while READY is high cuts
the sine and leaves charge in the electrode. The running sum of (code - 16)
over a period is 15, 27, 35, 38, 35, 27, 15, 0, -15, -27, -35, -38, -35, -27,
-15, 0, so a cut leaves at most 38 LSB phases, which is 237.5 LSB us at
FREQ = 0 and 237.5 x 2^FREQ LSB us in general. Assert PD only while READY is
low to leave no charge behind.

.. list-table:: Largest charge left by a PD during the sine at FREQ = 0
   :header-rows: 1
   :widths: 20 20 30 30

   * - RANGE
     - LSB (uA)
     - bound, 237.5 LSB us (nC)
     - measured (nC)
   * - 1
     - 0.5
     - 0.119
     - 0.116 (pdcut, tt)
   * - 2
     - 1.0
     - 0.238
     - scaled, 0.232
   * - 3
     - 1.5
     - 0.356
     - scaled, 0.348
   * - 4
     - 2.0
     - 0.475
     - scaled, 0.464
   * - 5
     - 2.5
     - 0.594
     - scaled, 0.580
   * - 6
     - 3.0
     - 0.713
     - scaled, 0.696
   * - 7
     - 3.5
     - 0.831
     - scaled, 0.812

The ``pdcut`` bench asserts PD on the clock edge that ends phase 3 of the first
period, where the running sum peaks, on range 1 into 10 kOhm, on the whole
circuit with the DAC core extracted, and takes the charge in the load until
the current has died out. In the CI run of commit 2f814e6 it left 233.0, 232.4 and 234.1 LSB us
at tt, slow_cold and fast_hot, which is 116, 93 and 143 pC because the LSB follows the
reference current's spread. The rows above RANGE 1 scale the tt figure by
RANGE. The current after PD adds less than 0.25 LSB us. At a higher FREQ,
multiply both columns by 2^FREQ.

Stopped clock
~~~~~~~~~~~~~

If CLK stops while PD is low, the sequencer holds its code and the electrode
keeps receiving (code - 16) LSB, up to 15 LSB (52.5 uA on range 7 at the
nominal LSB, 64.3 uA at fast_hot), until you assert PD or the clock returns.
The supervisor's clock-loss watchdog is not in the circuit yet, so assert PD
whenever the clock may stop. The real-number model already carries the
watchdog with an estimated time of 38 us (``watchdog_time``), which the
transistors do not have.

Measurement frequency
~~~~~~~~~~~~~~~~~~~~~

FREQ slows the sine to 10 kHz / 2^FREQ while the two-cycle hold, the wake-up
and the wake-up keep their clock timing. Lower frequencies show the double
layer's capacitance against the series resistance (the Randles cell of the
loads table has its corners at 1.06 kHz and 10.6 Hz), at the price of a
longer measurement and a larger charge for a cut sine. The window of |Z| is
set by the amplifier's linear window of 0.15 V at the 15 LSB peak, so it is
20 kOhm / RANGE at every FREQ.

.. list-table:: Measurement at each FREQ
   :header-rows: 1
   :widths: 10 14 18 22 18 18

   * - FREQ
     - sine (Hz)
     - measurement, hold and sine
     - cut-sine charge (LSB us)
     - on range 7 (nC)
     - \|Z\| window
   * - 0
     - 10000
     - 212.5 us
     - 237.5
     - 0.83
     - 20 kOhm / RANGE
   * - 1
     - 5000
     - 412.5 us
     - 475
     - 1.66
     - 20 kOhm / RANGE
   * - 2
     - 2500
     - 812.5 us
     - 950
     - 3.33
     - 20 kOhm / RANGE
   * - 3
     - 1250
     - 1.6125 ms
     - 1900
     - 6.65
     - 20 kOhm / RANGE
   * - 4
     - 625
     - 3.2125 ms
     - 3800
     - 13.3
     - 20 kOhm / RANGE
   * - 5
     - 312.5
     - 6.4125 ms
     - 7600
     - 26.6
     - 20 kOhm / RANGE
   * - 6
     - 156.25
     - 12.8125 ms
     - 15200
     - 53.2
     - 20 kOhm / RANGE
   * - 7
     - 78.125
     - 25.6125 ms
     - 30400
     - 106.4
     - 20 kOhm / RANGE

To take magnitude and phase, sample OUT once in the middle of each phase,
2^FREQ x 3.125 us after its code edge, and keep the 16 samples y_k of the
second period (phases 16 to 31, k = 0 to 15). Then

   Y = (2/16) sum of y_k exp(-j 2 pi k / 16),
   Z = Y exp(-j pi / 16) / (4 x 15 x 0.9906 x LSB)

gives the electrode's impedance, with LSB = 0.5 uA x RANGE. The factor 0.9906
is the fundamental of the 16 table codes over 15 LSB, and exp(-j pi / 16)
removes the half phase by which each code leads, because it is the cosine at
the middle of its phase. A resistor reads exactly. Sample in the middle of the
phase, because the double layer's voltage ramps through each phase and a
sample late in the phase reads a capacitive load up to 8% and 10 degrees off.

.. figure:: spectrum.png

   The Randles cell's |Z| and phase from 78 Hz to 10 kHz, taken as above from
   the real-number model at tt against the cell's analytic impedance, by
   ``make model-spectrum``. The model reads within -2.63% and +0.34 degrees.
   An exact circuit reduced the same way reads within -2.29% and +0.37
   degrees, because mid-phase samples of the double layer's ramp read a pure
   capacitance 1.28% low and the cell's own 15 ms transient from rest costs
   about 1% more at FREQ 6 and 7.

The transistors are judged at FREQ = 1 once: the ``slow_sine`` bench, the
analog core on range 1 into 10 kOhm with its lines driven at VDDA as the
sequencer drives them, reads -1.68% against 4 x 10 kOhm x 15 LSB at tt,
of which -1.57% is the staircase's own 10 kHz factor.

Power-up and the logic supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PD is the sequencer's only reset. Hold PD high while VDDD comes up. The PD
level shifter forces power-down
whenever VDDD is absent or below about 0.4 to 0.6 V, so the macro stays off
when VDDA comes up first and when VDDD is lost while it runs.

After the supplies come up, and after a measurement in which EL left the
linear window (an open electrode), hold PD high for at least 150 us before the
next release. The gain-of-4 network settles through its megohm resistors, with
a time constant of about 20 us in power-down as when active, so an earlier
release settles far slower than the wake-up row. Released 5 us after a 1 us
ramp of both supplies, OUT was still 17 mV above its final level 30 us later
at tt, and at slow_cold a power-down of 75 us after power-up, or of 50 us
after 40 us of a measurement into an open electrode, missed the 5 us
(``make holds``, in ``doc/design_notes.rst``; these runs and those below are
of the whole circuit, DAC core extracted, other blocks from their schematics).
After 150 us OUT settled within
3 mV in 1.33, 2.14 and 1.16 us at tt, slow_cold and fast_hot after power-up
(``supply``) and in 1.34, 1.98 and 1.17 us after the open (``make holds``). A
power-down between measurements into a normal load needs no such time: after
40 us into 10 kOhm and 7 us of power-down, a hand run of ``wake`` woke in
1.33, 1.57 and 1.12 us.

Between that level and the logic's own range, a sagging VDDD could leave the
DAC on its last code, so a supervisor on VDDA watches VDDD while PD is low. It
trips when VDDD falls below 0.940 to 0.941 V and releases its comparator above
0.981 to 0.982 V. A trip, or a power-down forced by the PD level shifter, sets a
latch that powers the analog part down exactly as PD does and raises ABORT.
Only PD high clears the latch, so the macro never restarts by itself in the
middle of a measurement, and a dip that passed through the fail-safe band is
still reported when VDDD returns. The comparator starts at the release of PD
and has decided within 0.5 us, well inside the two-cycle hold at code 16, so a
release with VDDD low stops before any unbalanced current flows. When you see
ABORT high, treat the measurement as lost, raise PD, and release it again once
VDDD is back in range. If VDDA comes up before VDDD with PD low, the latch
powers up clear and is set only if the supervisor sees VDDD below its trip
while VDDD rises. A fast VDDD ramp was seen to leave it clear, so that the
analog part started by itself when VDDD arrived.

The supervisor draws about 1 uA from VDDA and VREF while PD is low and only
leakage in power-down. With the supervisor tripped, the analog part draws at
most 2.1 uA from VDDA and VREF, and the electrode carries at most
0.43 nA (``brownout``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA (V)
     - 3.0
     - 3.3
     - 3.6
   * - VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - VREF (V)
     -
     - 1.26
     -
   * - V(CE) (V)
     -
     - 1.5
     -
   * - V(EL) - V(CE) for linear OUT (V)
     - -0.15
     -
     - 0.15
   * - temperature (C)
     - -10
     -
     - 85
   * - CLK frequency (kHz)
     -
     - 160
     -
   * - OUT load (pF)
     -
     - 2
     -

Interface
---------

The figures in this section and in the operation sections above come from the
CI run of commit e2b0178, with the DAC core extracted wherever a bench holds it
and every other block simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Behaviour
   * - EL, active
     - The gain-of-4 network loads EL with 16.5 MOhm to VREF, so it draws
       (V(EL) - VREF) / 16.5 MOhm, 0.029 of a range-1 LSB at EL = CE at tt
       and 0.044 at fast_hot (``window``, row ``network_dc``). Its
       capacitance is dominated by the DAC's output and the 150 fF wire
       estimate.
   * - CE, active
     - A sense input only: 3.3 MOhm to the amplifier's inverting input, which
       sits at VREF + 0.8 (V(EL) - VREF), about 15 nA at EL = CE = 1.5 V. The
       chip holds CE.
   * - EL and CE in power-down
     - Every network node rests at CE and the DAC is off, so a stimulator
       can drive EL anywhere from VSS to VDDA. At fast_hot EL then takes
       0.20 nA at VSS, 0.10 nA at CE and 1.36 nA at VDDA, and CE
       0.04 nA (``pd_electrode``). 0.3 V beyond either rail a junction
       conducts: 0.69 uA out of EL at VSS - 0.3 V and 9.0 uA into it at
       VDDA + 0.3 V at fast_hot.
   * - VREF
     - Loaded by the reference's 310 kOhm divider and the supervisor, 4.5 uA
       at tt while active and 0.07 nA in power-down (0.12 nA at fast_hot) (``supply``). The load
       steps at the release of PD. The benches drive VREF through 100 Ohm, so
       keep the source impedance at 100 Ohm or below, or decouple VREF, to
       keep the step under 0.4 mV.
   * - OUT
     - Swings from 0.07 to 2.74 V at tt, 0.06 to 2.35 V at slow_cold and
       0.09 to 3.13 V at fast_hot when EL is driven far outside the window
       (``window``). In
       power-down the buffer pulls OUT to VSS through a 2 um NMOS.
   * - CLK, PD, RANGE, TEST_EN, TEST_CODE
     - CMOS inputs of sg13g2_stdcell gates at VDDD. Drive them from VSS to
       VDDD. The sequencer uses rising CLK edges only, and the sine runs at
       CLK / 16. The figures here are taken at 160 kHz. Any duty cycle from 30
       to 70% serves, because the flow times the sequencer with more than 4 us
       of slack at a 6.25 us period.
   * - READY
     - Driven by a kit cell of the sequencer's routed block at VDDD.
   * - ABORT
     - Driven at VDDD by an sg13_hv inverter (PMOS 4 um by 0.4 um, NMOS 1 um
       by 0.45 um) from the supervisor's latch, for one kit-cell input. It
       rises 0.23 to 0.46 us after a release with VDDD at 0.88 V and falls within
       1 ns of PD (``supervisor``, row ``brownout_decision`` and the printed
       figure ``abort_clear_ns``, 0.95 ns at tt). Without VDDD it cannot drive.

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Min
     - Max
   * - VDDA (V)
     - -0.3
     - 3.6
   * - VDDD (V)
     - -0.3
     - 1.32
   * - EL, CE, VREF, OUT (V)
     - VSS - 0.3
     - VDDA + 0.3
   * - CLK, PD, RANGE, TEST_EN, TEST_CODE (V)
     - VSS - 0.3
     - VDDD + 0.3
   * - current into EL beyond the rails, power-down (uA)
     -
     - 10

The limits beyond the operating conditions are those of the kit's sg13_hv
devices and junctions and were not simulated for stress. Only the EL currents
above were simulated beyond the rails.

Electrical characteristics
--------------------------

The figures below come from the CI run of commit 2f814e6 (``.ci/run`` on a
clean clone with an empty HOME), whose ``signoff run`` ended in SIGNOFF PASS
for ``signoff/skomon.toml`` and ``signoff/dac_core.toml``. Every bench that
contains the DAC core simulates its drawn layout, extracted with wiring
capacitance, and every other block is simulated from its schematic with
estimated wire loads. Figures are nominal unless the row names mismatch
samples. The model rows compare the real-number model with the transistors.
Rows marked reported or printed have no limit. The wake-up after power-up
comes from ``signoff sim`` of ``supply`` at commit 238289b, which starts from
0 V supplies; its power-down current there read 13.84 nA at fast_hot and its
active current 143 uA at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 10 10 14

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - wake-up to 3 mV of final OUT after a long power-down, code 31,
       range 1, 10 kOhm (us)
     - at most 5
     - 1.33
     - 1.55
     - 1.15
     - wake
   * - the same, PD released 150 us after a 1 us ramp of both supplies;
       after power-up and after an open electrode hold PD for at least
       150 us, as a shorter power-down was seen to fail this row (us)
     - at most 5
     - 1.33
     - 2.14
     - 1.16
     - supply
   * - 10 kHz amplitude of OUT, range 1, 10 kOhm (V)
     - 0.285 to 0.315 at tt
     - 0.294
     - 0.237
     - 0.361
     - sine
   * - amplitude against 4 x 10 kOhm x 15 LSB of the corner (%)
     - -5 to 5
     - -1.71
     - -1.79
     - -1.65
     - sine
   * - OUT settled within 3 mV after a code edge (us)
     - reported
     - 0.31
     - 0.34
     - 0.28
     - sine
   * - LSB on range 1 (uA), untrimmed
     - reported
     - 0.498
     - 0.402
     - 0.612
     - sine
   * - active current less the DAC sources, range 1 (uA)
     - at most 400 at tt
     - 143
     -
     -
     - supply
   * - power-down current, VDDA and VREF (nA)
     - at most 100 at fast_hot
     -
     -
     - 13.8
     - supply
   * - net DC, full sequence, worst range (LSB)
     - at most 0.25
     - 0.049
     - 0.051
     - 0.051
     - balance
   * - net DC, worst of 30 tt samples (LSB)
     - at most 0.25
     - 0.155
     -
     -
     - balance
   * - worst DNL, all codes and ranges, 30 tt samples (LSB)
     - at most 0.5
     - 0.019
     -
     -
     - dac_lin
   * - smallest step, 30 tt samples (LSB)
     - at least 0
     - 0.984
     -
     -
     - dac_lin
   * - range ratio error, ranges 2 to 7, 30 tt samples (%)
     - at most 3
     - 1.10
     -
     -
     - dac_lin
   * - worst INL, end-point line (LSB)
     - at most 0.5 (stretch)
     - 7.1e-8
     - 6.7e-8
     - 7.9e-8
     - dac_lin
   * - worst INL, 30 tt samples (LSB), printed
     -
     - 0.043
     -
     -
     - dac_lin
   * - top-range compliance, EL 1.0 to 2.0 V (LSB)
     - at most 1 (stretch)
     - 0.016
     - 0.015
     - 0.018
     - compliance
   * - IREF drift, -10 to 85 C (%)
     - at most 5
     - 0.72
     - 2.02
     - 2.01
     - ref
   * - IREF at 27 C (uA), untrimmed
     - reported
     - 4.00
     - 3.24
     - 4.94
     - ref
   * - amplifier phase margin, loaded by the buffer (deg)
     - at least 55
     - 85.3
     - 85.9
     - 84.0
     - amp_loop
   * - buffer phase margin into 2 pF (deg)
     - at least 55
     - 80.3
     - 81.5
     - 78.8
     - buf_loop
   * - OUT deviation from VREF + 4 (EL - CE), EL = CE +/- 0.15 V (mV)
     - at most 12
     - 0.91
     - 0.73
     - 1.16
     - window
   * - network DC from EL at EL = CE, range-1 LSB
     - at most 0.05
     - 0.029
     - 0.021
     - 0.044
     - window
   * - level shifter delay, PD shifter included (ns)
     - at most 50
     - 5.4
     - 7.8
     - 4.6
     - level_shifter
   * - electrode current without VDDD, ranges 1 and 7 (nA)
     - at most 1
     - 0.14
     - 0.15
     - 0.22
     - failsafe
   * - VDDA and VREF current without VDDD (nA)
     - at most 100
     - 6.7
     - 6.9
     - 16.2
     - failsafe
   * - supervisor trip, VDDD falling (V)
     - 0.90 to 1.03
     - 0.941
     - 0.941
     - 0.940
     - supervisor
   * - supervisor release, VDDD rising (V)
     - at most 1.08
     - 0.982
     - 0.981
     - 0.982
     - supervisor
   * - supervisor hysteresis (mV)
     - at least 20
     - 41.6
     - 40.2
     - 41.8
     - supervisor
   * - supervisor decision after a release with VDDD at 0.88 V (us)
     - at most 5
     - 0.33
     - 0.46
     - 0.23
     - supervisor
   * - supervisor current, VDDA and VREF, PD low (uA)
     - at most 2
     - 0.97
     - 0.67
     - 1.57
     - supervisor
   * - electrode current change with VDDD at 1.08 V (%)
     - at most 2
     - 1.9e-5
     - 1.7e-5
     - 0
     - brownout
   * - electrode current, VDDD at 0.75 and 0.3 V, ranges 1 and 7 (nA)
     - at most 1
     - 0.38
     - 0.38
     - 0.44
     - brownout
   * - VDDA and VREF current, supervisor tripped (uA)
     - at most 3
     - 1.39
     - 0.98
     - 2.08
     - brownout
   * - electrode current after a dip to 0.3 V, PD low (nA)
     - at most 1
     - 0.13
     - 0.13
     - 0.22
     - brownout
   * - ABORT and PDA held after the dip, lower of the two over its rail
     - at least 0.9
     - 1
     - 1
     - 1
     - brownout
   * - restart after PD, against the first range-7 run
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - brownout
   * - EL current in power-down, EL at VSS, CE or VDDA (nA)
     - reported
     - 0.25
     - 0.11
     - 1.35
     - pd_electrode
   * - net DC into Randles cell, 10 kOhm, short, 10 kOhm after an open, worst (LSB)
     - at most 0.25
     - 0.053
     - 0.056
     - 0.056
     - loads
   * - amplitude into 10 kOhm after an open, against 4 x 10 kOhm x 15 LSB (%)
     - -5 to 5
     - -1.72
     - -1.80
     - -1.67
     - loads
   * - amplitude into the Randles cell, range 7 (V)
     - reported
     - 0.207
     - 0.168
     - 0.255
     - loads
   * - charge left by PD at the running sum's peak, range 1 (LSB us)
     - at most 290
     - 233.0
     - 232.3
     - 234.1
     - pdcut
   * - 5 kHz amplitude at FREQ = 1 against 4 x 10 kOhm x 15 LSB (%)
     - -5 to 5 at tt
     - -1.68
     -
     -
     - slow_sine
   * - model amplitude against the transistors (%)
     - -2 to 2
     - 0.072
     - 0.154
     - 0.014
     - model
   * - model range ratio error (%)
     - at most 3
     - 0.112
     - 0.122
     - 0.052
     - model_dac
   * - source-sink offset of the drawn core alone, code 16 (LSB)
     - at most 0.05
     - 0.0065
     - 0.018
     - 0.0042
     - core_offset (dac_core)
   * - sequencer testbench failures
     - 0
     - 0
     -
     -
     - logic
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic
   * - violations of the sequencer (routing, antenna, slew, capacitance, fanout)
     - 0
     - 0
     -
     -
     - flow
   * - setup and hold slack, slow Liberty, 5% derate (ns)
     - at least 0
     - 4373 and 0.300
     -
     -
     - flow
   * - setup and hold slack, fast Liberty, 5% derate (ns)
     - at least 0
     - 4374 and 0.094
     -
     -
     - flow

Plots
-----

.. figure:: wake.png

   OUT after the release of PD, test code 31 on range 1 into 10 kOhm, less its
   final value, at each corner (``make plots``: ``wake``, schematic blocks
   with the DAC core extracted).

.. figure:: iref_temperature.png

   Reference current against temperature at each corner's process and supply.
   (``make plots``: ``ref``, schematic).

.. figure:: dnl.png

   Worst DNL of each code over eight mismatch samples at tt, on every range,
   from the extracted DAC core (``make plots``: ``dac_lin``, samples 1 to 8).

.. figure:: model_loads.png

   OUT's 10 kHz amplitude against a resistive load on ranges 1 and 7, from the
   real-number model with tt parameters (``make model-loads``). The amplifier
   is linear only while the amplitude stays below 0.6 V, so the flat part is
   the model's clipping.

Loads
-----

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Load
     - Values, from EL to CE
     - Use
   * - resistor
     - 10 kOhm
     - the main figures
   * - Randles cell
     - 1 kOhm in series with 150 nF parallel to 100 kOhm
     - a 1 mm\ :sup:`2` neuromuscular electrode with 15 uF/cm\ :sup:`2` of
       double layer, after the electrode-tissue interface model in C. Donfack,
       "Characterization of electrode-tissue contacts for implantable
       neuromuscular stimulators" (translated title), section 2.3.4
   * - short
     - EL tied to CE
     - OUT stays at VREF
   * - open
     - EL unconnected
     - OUT clips, and the next measurement is normal once the load returns
       and PD has been high for 150 us

The amplifier is linear for V(EL) within 0.15 V of V(CE), so a 15 LSB peak
reads up to 20 kOhm on range 1 and 2.86 kOhm on range 7. Choose the highest
range whose peak stays in that window.

The ``loads`` bench runs the whole circuit, DAC core extracted, through five
full sequences in one transient: the Randles cell on range 7, 10 kOhm on
range 1, a short on range 7, an open on range 7 and 10 kOhm on range 1 again.

In the CI run of commit 2f814e6 (DAC core extracted, other blocks schematic),
OUT swung 0.207 V into the Randles cell on range 7 at tt (0.168 V at
slow_cold, 0.255 V at fast_hot), 1.5% below 4 x 1005.7 Ohm x 15 LSB, where
1005.7 Ohm is the cell's impedance at 10 kHz and the staircase's own factor
is 0.9843. Into the short OUT moves by less than 0.6 mV. Into the open OUT's
10 kHz component is 1.70 V at tt, and the next measurement into 10 kOhm
matches the one before the open within 0.01%. The net DC into every load is in the table
above.

Layout
------

The DAC core is drawn: 63 PMOS units (16 master, 31 sources, 16 copy) in a
common-centroid 8 by 8 array and 32 NMOS units (16 master, 16 sinks) in a
common-centroid 4 by 8 array, each ringed by dummies, with the source cascodes
and switches at the row ends and the range mirror interdigitated in one row.
The core measures 308 um by 393 um. It has no DRC errors in the kit's deck and
matches its schematic in LVS, and every bench that contains the DAC simulates
its extracted netlist. The other blocks are simulated from their schematics
with estimated wire loads.

.. figure:: dac_core_layout.png

   The drawn DAC core (``make layout-png``).

Real-number model
-----------------

``rtl/skomon_model.sv`` is a real-number SystemVerilog model of the macro for
the chip's simulations, with the macro's pins and the sequencer inside. It steps the
DAC current of the measured code and range, lets it settle after the release
of PD, develops EL across a load given by parameters (a resistor, the Randles
cell, a short or an open), and passes EL - CE through the amplifier's gain and
offset and the buffer's gain, offset, bandwidth and slew into OUT. Its analog
ports are ``real`` and carry volts. Compile it from the repository's root with
``iverilog -g2012 -f rtl/skomon_model.f`` and your own files. Without a
parameter file it runs with tt values, and ``rtl/params`` holds the parameter
files of tt, slow_cold and fast_hot, taken from block simulations of the
transistors (pass ``+skomon_params=rtl/params/slow_cold.txt``, for example).
Raise PD at time 0 as an edge, or hold it high across a CLK edge, so that the
sequencer inside is reset. An unknown PD, or an unknown RANGE or code while PD
is low, stops no simulation but reports an error and drives NaN on EL and OUT.
``doc/model.rst`` lists the equations and parameters.

The ``model`` bench's ngspice runs took 5.2 minutes of wall time over the three
corners in the CI run of commit 2f814e6. Its amplitude agreed with the whole circuit's within 0.17% at every corner (table
above). The
model's range ratio comes from the shorter ``model_dac`` bench, which
simulates the DAC block alone.

Records too long for the sign-off run use the model: ``make model-dnl`` (DNL
and net DC over 1000 mismatch samples, with the unit sigma taken from six
mismatch samples of the extracted DAC core) and ``make model-loads`` (the
amplitude against load), both in ``doc/records``. Over 1000 samples the worst
DNL was 0.021 LSB, the smallest step 0.979 LSB and the worst net DC
0.120 LSB, with no failure.

Verification
------------

``signoff run signoff/skomon.toml`` runs every bench at tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -10 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C,
bcs passives), with VDDD at 1.2, 1.08 and 1.32 V. DNL, monotonicity, range
ratio and net DC also take 30 fixed-seed mismatch samples at tt, every one of
which must run to its end. The whole-circuit benches (``wake``, ``sine``,
``supply``, ``failsafe``, ``brownout``, ``pd_electrode``, ``loads``,
``pdcut``) run the sequencer in Icarus through ngspice's d_cosim and kit
buffers at VDDD, so the level shifters see real edges. ``supply`` ramps both
supplies from 0 V and releases PD after the stated 150 us, and runs its clock
only around the release, where TEST_EN high leaves the lines to the pins. The
power-down time itself was swept outside the sign-off (``make holds``), and
the wake-up after an open electrode is judged there alone, because its run
would take the sign-off past its cost limit. The mismatch bench
``balance`` holds the analog core alone, every device that bears on net DC,
with its control lines driven at VDDA from the sequencer's table and the
level shifter's edge times. On four tt samples it read within 0.0042 LSB of
the whole chain on every range (``make balance-chain``, in
``doc/design_notes.rst``), and ``loads`` keeps a full-sequence net DC figure
of the whole chain at every corner. ``signoff run signoff/dac_core.toml``
checks the drawn core alone (DRC, LVS and its source-sink offset). The
sequencer's testbench, reset test and OpenROAD flow run in the same sign-off.

Five planted faults must each be caught, each by a short bench: a wrong ZTC
tap (``ref``), a gain-of-4 network cut to 200 kOhm (``window``), swapped x2
and x4 range switches (``model_dac``, a figure of the model), a range register
bypassed in the sequencer (``logic``), and a dummy on a live gate line in the
layout (LVS of ``dac_core``).

The shortest bench of each block was also run outside the sign-off at the
crossings of the operating conditions (``make crossings``, in
``doc/design_notes.rst``). Noise was not simulated, and no figure here is a
noise figure. Figures of blocks other than the DAC core come from their
schematics with estimated wire loads.

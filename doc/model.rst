Real-number model
=================

``rtl/skomon_model.sv`` is a real-number SystemVerilog model of the macro for
the chip's own simulations in Icarus Verilog. It contains the sequencer itself
(``rtl/skomon_seq.sv``), so the code and range that it applies are those of the
logic. Analog ports are ``real`` and carry volts. Every analog parameter is
taken from block simulations of the transistors at the corner, and the
``model`` bench checks the model against the whole circuit.

The file list ``rtl/skomon_model.f`` names both sources. Compile the model
from the repository's root with your testbench::

    iverilog -g2012 -o chip.vvp -f rtl/skomon_model.f chip_tb.sv

Ports
-----

=======================  =========  =============================================
port                     type       use
=======================  =========  =============================================
VDDA, VDDD, VSS          real in    supplies; VDDA sets the upper EL compliance
VREF                     real in    1.26 V reference, the centre of OUT
CE                       real in    counter electrode
EL                       real out   electrode voltage that the DAC develops across
                                    the load
OUT                      real out   buffered output into the 2 pF sampling
                                    capacitor
CLK, PD, RANGE[2:0]      logic in   as on the macro
FREQ[2:0]                logic in   as on the macro, sine at 10 kHz / 2^FREQ
TEST_EN, TEST_CODE[4:0]  logic in   as on the macro
READY                    logic out  from the sequencer
ABORT                    logic out  supervisor trip (VDDD low or clock lost),
                                    high until PD rises
=======================  =========  =============================================

A real port cannot carry current, so the electrode load is a parameter of the
model rather than a circuit on EL.

================  =========================================================
parameter         load from EL to CE
================  =========================================================
LOAD "resistor"   LOAD_OHMS (default 10 kOhm)
LOAD "randles"    RANDLES_SERIES (1 kOhm) in series with RANDLES_CDL (150 nF)
                  parallel to RANDLES_RCT (100 kOhm)
LOAD "short"      EL equals CE
LOAD "open"       only the node capacitance and the amplifier network
================  =========================================================

PD is the sequencer's reset, as on the macro. Raise PD at time 0 as an edge
(from an unknown value to 1 in an initial block), or hold it high across a CLK
edge, because a value given in a declaration resets no flip-flop and leaves the
code unknown after release.

FREQ goes to the sequencer alone. Each phase of the sine lasts 2^FREQ clock
cycles, and FREQ is sampled and frozen with RANGE, so the model needs nothing
else to run the slower sines.

STEP_NS (default 10) is the fixed integration step. A step that divides the
half clock period of 3125 ns keeps every code change on a step. The slow sines
can take a longer step, because the amplifier and buffer have settled long
before the middle of a phase (the spectrum record below uses 1/1250 of a phase).

Equations
---------

The DAC current is the current measured for the sequencer's code on its range,
so DNL and the range errors are in the table. After PD is released it rises as
``1 - exp(-(t - dac_delay) / dac_tau)``. It is zero in power-down and on range 0.

The difference amplifier's network draws ``(EL - amp_input_level) /
amp_input_ohms`` from EL while the macro is powered. EL is the voltage that the
DAC current less that share develops across the load, clipped at
``VSS + sink_headroom`` and ``VDDA - source_headroom``. Both headrooms are
0.95 V, the compliance of the architecture's budget (both stacks saturated for
EL from 0.95 to 2.05 V at VDDA = 3.0 V). Within that range the compliance bench
measured an error of 0.019 LSB at most.

The amplifier output follows ``VREF + amp_gain (EL - CE) + amp_offset``,
clipped at amp_low and amp_high, with a first-order lag amp_tau. It is held at
CE in power-down and for amp_delay after release. The buffer follows ``VREF +
buffer_gain (AOUT - VREF) + buffer_offset``, clipped at buffer_low and
buffer_high, with a lag buffer_tau and a slew limit buffer_slew. In power-down
OUT falls to out_rest, where the buffer's discharge switch holds it.

Power-down and the supervisor
-----------------------------

The analog blocks are powered down while PD is high, while VDDD is below
failsafe_threshold (0.52 V, the ``level_shifter`` bench at tt), as the
fail-safe PD level shifter does, and while the supervisor has tripped. In
power-down the DAC current is 0 and OUT falls to out_rest.

The supervisor trips when VDDD falls below vddd_threshold while PD is low,
which covers an absent VDDD as well. Its comparator releases only when VDDD
rises vddd_hysteresis above the threshold. The supervisor's clock-loss
watchdog trips when no rising CLK edge has come for watchdog_time while PD is
low. Its timer starts at PD release and every rising edge restarts it, so a
release without a clock trips too, and it acts in test mode as well. A trip sets
a latch that powers the analog blocks down exactly as PD does and drives ABORT
high. Only PD high clears the latch, so a dip that has passed, or a clock that
has come back, still keeps the macro down until the host asserts PD. The
sequencer runs on the PD pin alone and does not see the trip, so READY can rise
while ABORT is high, and READY stays high after a clock stop in mid-sine.

The threshold of 0.96 V and the hysteresis of 30 mV are estimates, the middle
of the supervisor's budget (0.90 to 1.03 V of VDDD, at least 20 mV of
hysteresis), and so is the watchdog time of 38 us, near the middle of its
budget of 20 to 60 us. They stand until the supervisor's transistor figures
replace them.

===============================  ==========================================
testbench case (``model_tb``)    what the tests check
===============================  ==========================================
``+mode=supervisor``             a VDDD dip trips the latch until PD, a
                                 shallow one does not
``+mode=clockstop``              the clock stops after its edge at 71.875 us
                                 (phase 7, code 1), ABORT rises 38 us later
                                 and the EL current falls to zero until PD
``+mode=clockstop +code=31``     the same in test mode
===============================  ==========================================

Unknown inputs
--------------

An unknown (X or Z) PD, or an unknown RANGE, FREQ or code while PD is low,
makes the model report an error (``$error``) and drive NaN on EL and OUT until
the input is known again. The code is unknown when TEST_EN is, or when
TEST_CODE is while it is applied. The simulation goes on, so every floating pin in a run is
reported.

Parameters
----------

Without a parameter file the model runs with typical (tt) values. To use the
values of a corner, pass its file with ``+skomon_params=PATH``:

==============================  ==========================================
file                            corner
==============================  ==========================================
``rtl/params/tt.txt``           tt (3.3 V, 27 C)
``rtl/params/slow_cold.txt``    slow_cold (ss, 3.0 V, -10 C, wcs passives)
``rtl/params/fast_hot.txt``     fast_hot (ff, 3.6 V, 85 C, bcs passives)
==============================  ==========================================

``make model-params`` regenerates them. It runs ``benches/model/run.py
parameters`` through ``signoff sim benches/model/parameters.toml`` at each
corner, which simulates the blocks with the DAC core extracted, and copies the
file that it writes. Each line holds a name and a value in SI units, and lines
that begin with ``#`` are comments. An unknown name or an unreadable line stops
the simulation.

==================================  =================================  ===================
name                                meaning                            taken from
==================================  =================================  ===================
current_R_C                         net DAC current, range R, code C   dac_lin.sp     
dac_delay, dac_tau                  DAC wake-up after PD release       dac_wake.sp
amp_gain, amp_offset                amplifier line inside the window   sense.sp (DC)
amp_low, amp_high                   amplifier output swing             sense.sp (DC)
buffer_gain, buffer_offset          buffer line inside the window      sense.sp (DC)
buffer_low, buffer_high             buffer output swing into 2 pF      sense.sp (DC)
amp_input_ohms, amp_input_level     network load on EL                 sense.sp (DC)
amp_tau, buffer_tau                 closed-loop -3 dB bandwidths       sense.sp (AC)
out_rest                            OUT in power-down                  sense.sp (OP)
buffer_slew, amp_delay              OUT from power-down release        sense_wake.sp
sink_headroom, source_headroom      EL compliance                      architecture budget
el_cap, rest_tau                    EL node, OUT discharge             estimates, at tt
failsafe_threshold                  PD forced by the shifter           level_shifter, tt
vddd_threshold, vddd_hysteresis     supervisor trip                    estimates
watchdog_time                       supervisor clock-loss timer        estimate
==================================  =================================  ===================

``dac_delay`` and ``dac_tau`` are fitted to the last 50% crossing and the 1%
settling time of the block's current at code 31 on range 1. ``amp_delay`` is
the time before OUT has moved 10% of its step, less the slew time to that point.

Agreement benches
-----------------

The ``model`` bench (``benches/model/run.py agreement``) is a command bench that
runs once at each corner. It simulates the blocks with the corner's header and
netlist, the DAC core extracted, writes the parameter file, and runs the model
in Icarus through the sequence of the ``sine`` bench (range 1, 10 kOhm, PD
released at 20 us). It then runs the whole circuit's ``sine`` deck in ngspice at
the same corner and measures both outputs alike: the amplitude of OUT's
10 kHz component over the second sine period, with ``benches/measure.py``, and
the LSB from the load current at that period's codes 31 and 1 (phases 16 and
23). Because the amplitude is taken from the whole waveform, an exact circuit
gives 4 x 10 kOhm x 15 LSB x 0.9843, the held staircase's fundamental.

The ``model_dac`` bench (``benches/model/run.py dac``) runs only the DAC
linearity deck ``benches/dac_lin.sp`` on the DAC block, writes its current table
as a parameter file, and takes each range's LSB from the model's codes 0 and 31.
The deck steps the codes in eighths, one DC sweep a range, and costs less than
half the iterations of the whole-code sweep that the model benches used before,
whose points fell back on stepping. Its table agreed with the old one within
1e-4 of a range-1 LSB at tt and fast_hot and 0.0025 at slow_cold.

=====================================  =========  ========  ==========  ========
figure                                 limit      tt        slow_cold   fast_hot
=====================================  =========  ========  ==========  ========
model against transistors (%)          -2 to 2    0.071     0.152       0.013
model amplitude (V)                               0.29382   0.23742     0.36146
transistor amplitude (V)                          0.29361   0.23706     0.36141
CPU time of ``model`` (min)                       3.4       3.8         3.6
range ratio error of the model (%)     at most 3  0.112     0.120       0.052
=====================================  =========  ========  ==========  ========

The first four rows come from ``signoff sim signoff/skomon.toml model
--corner C``, one corner at a time, with the cosine table. The range ratio
depends on the DAC table alone and was taken earlier in the ``model`` bench
from the same table that ``model_dac`` simulates. ``model_dac`` alone gave
0.112% at tt in 72 CPU-seconds, the DAC core's extraction included.

Records
-------

Three longer records run the model outside CI. ``make model-dnl`` runs
``dac_lin.sp`` on six tt mismatch samples of the DAC block, with the core
extracted, and takes the unit sigma of each range from the rms of its steps. The
rms are taken about zero, so they include the block's systematic error. It then
draws one normal deviation a unit and one for the sink total, and reports DNL and
net DC over 1000 model samples (``doc/records/model_dnl.txt``). The unit sigma
on range 1 is 0.53%, and the worst of 1000 samples, run with the cosine table,
is 0.021 LSB of DNL and 0.120 LSB of net DC, against 0.019 and 0.132 LSB in the worst of the 30
transistor samples of ``dac_lin`` and ``balance``. ``make model-loads`` reports the output
amplitude against the electrode load on ranges 1 and 7
(``doc/records/model_loads.txt``) and plots it into ``doc/model_loads.png``.

.. image:: model_loads.png

Outside the electrode window (EL more than 0.15 V from CE) the model's output is
its clipped amplifier and buffer, whose levels come from a DC sweep. No
whole-circuit run has checked those loads yet.

Randles cell spectrum
---------------------

``make model-spectrum`` runs one sequence for each FREQ from 7 to 0 (78 Hz
to 10 kHz) into the Randles cell of the loads table, with tt defaults, on the
highest range whose 15 LSB peak keeps EL within 0.15 V of CE. It samples OUT
once a phase as a host would, reads the impedance from the second period as
described below, and compares it with the cell's analytic impedance
(``doc/records/model_spectrum.txt``). ``benches/model/plot_spectrum.py`` draws
``doc/spectrum.png`` from that record. The step is the largest divisor of
3125 ns within 1/1250 of a phase, 5 ns at FREQ 0 to 625 ns at FREQ 7, and the
whole record took 9.4 CPU-seconds.

Take one sample y_k of OUT in the middle of each phase k of the second period
(phases 16 to 31 of the sequence), 2^FREQ x 3.125 us after the phase's code
edge. The impedance is then::

    Y = 2/16 x sum over k = 0 to 15 of y_k exp(-j 2 pi k / 16)
    Z = Y exp(-j pi / 16) / (4 x 15 x 0.9906 x LSB),  LSB = 0.5 uA x RANGE

and |Z| and arg Z are the magnitude and phase. The bin removes OUT's centre
and offset. The factor 0.9906 is the fundamental of the 16 table codes over
15 LSB. Held for a whole phase, the staircase's continuous fundamental is
0.9843 times 15 LSB (0.9906 times sin(pi/16) / (pi/16)), which is the figure
that an integrating measurement such as the ``model`` bench sees, but the host
sees only the samples. The term exp(-j pi / 16) takes back half a phase,
because each code is the cosine at the middle of its phase.

A resistor reads exactly at any instant of the phase, but the voltage across a
capacitance ramps through each phase, and only the middle of the phase agrees
with the half-phase term. Note that a sample late in the phase reads the cell
up to 7.8% and 9.7 degrees off (columns ``late``, 15/16 of the phase). Even in
the middle of the phase, an exact circuit reads a pure capacitance 1.28% low
((pi/16) / tan(pi/16) = 0.9872), and at FREQ 6 and 7 the cell's own transient
from rest (Rct Cdl = 15 ms) costs about 1% more.

=====  =======  =====  =========  ======  ==========  ===========  =========
FREQ   f (Hz)   range  |Z| (Ohm)  phase   model |Z|   model phase  exact
                                  (deg)   error (%)   error (deg)  circuit
                                                                   (%, deg)
=====  =======  =====  =========  ======  ==========  ===========  =========
7      78.1     1      13628      -78.10  -2.63       +0.17        -2.29,
                                                                   +0.15
6      156      2      6915       -77.82  -2.03       +0.18        -1.72,
                                                                   +0.17
5      313      5      3570       -71.80  -1.63       +0.23        -1.32,
                                                                   +0.24
4      625      7      1985       -58.78  -1.29       +0.32        -0.98,
                                                                   +0.34
3      1250     7      1317       -40.12  -0.88       +0.34        -0.54,
                                                                   +0.37
2      2500     7      1088       -22.96  -0.56       +0.25        -0.20,
                                                                   +0.27
1      5000     7      1023       -11.98  -0.43       +0.14        -0.06,
                                                                   +0.15
0      10000    7      1006       -6.06   -0.39       +0.07        -0.01,
                                                                   +0.08
=====  =======  =====  =========  ======  ==========  ===========  =========

These figures come from ``make model-spectrum`` on the model with its tt
defaults. The worst errors of the model's reading are -2.63% in magnitude
(FREQ 7) and +0.34 degrees in phase (FREQ 3). They are the exact circuit's
errors plus -0.31 to -0.38% in magnitude, mostly the tt LSB of the range
(-0.24% on range 7 to -0.36% on range 1) and the amplifier and buffer gains
(-0.09%), and the model's phase stays within 0.03 degrees of the exact
circuit. EL stayed within 0.142 V of CE (FREQ 5, range 5).

.. image:: spectrum.png

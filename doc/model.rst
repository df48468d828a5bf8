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
TEST_EN, TEST_CODE[4:0]  logic in   as on the macro
READY                    logic out  from the sequencer
ABORT                    logic out  supervisor trip, high until PD rises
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

STEP_NS (default 10) is the fixed integration step. A step that divides the
half clock period of 3125 ns keeps every code change on a step.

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
rises vddd_hysteresis above the threshold. A trip sets a latch that powers the
analog blocks down exactly as PD does and drives ABORT high. Only PD high
clears the latch, so a dip that has passed still keeps the macro down until the
host asserts PD. The sequencer runs on the PD pin alone and does not see the
trip, so READY can rise while ABORT is high.

The threshold of 0.96 V and the hysteresis of 30 mV are estimates, the middle
of the supervisor's budget (0.90 to 1.03 V of VDDD, at least 20 mV of
hysteresis), because the supervisor has no transistor circuit yet. The model
has no clock-loss watchdog.

Unknown inputs
--------------

An unknown (X or Z) PD, or an unknown RANGE or code while PD is low, makes the
model report an error (``$error``) and drive NaN on EL and OUT until the input
is known again. The code is unknown when TEST_EN is, or when TEST_CODE is while
it is applied. The simulation goes on, so every floating pin in a run is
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
current_R_C                         net DAC current, range R, code C   dac_codes.sp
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
the same corner and measures both outputs with ``benches/measure.py``.

The ``model_dac`` bench (``benches/model/run.py dac``) runs only
``dac_codes.sp`` on the DAC block, writes its current table as a parameter file,
and takes each range's LSB from the model's codes 0 and 31. It gives the
model's range ratio row in a little over a CPU-minute a corner, where the
``model`` bench takes five.

=====================================  =========  ========  ==========  ========
figure                                 limit      tt        slow_cold   fast_hot
=====================================  =========  ========  ==========  ========
model against transistors (%)          -2 to 2    0.075     0.157       0.013
model amplitude (V)                               0.30163   0.24372     0.37106
transistor amplitude (V)                          0.30140   0.24334     0.37101
CPU time of ``model`` (min)                       4.8       5.5         5.5
range ratio error of the model (%)     at most 3  0.112     0.120       0.052
=====================================  =========  ========  ==========  ========

These figures come from ``signoff sim`` of each bench alone at each corner. The
range ratio was taken in the ``model`` bench from the same DAC table that
``model_dac`` simulates. ``model_dac`` alone gave 0.112% at tt in 72 CPU-seconds,
the DAC core's extraction included.

Records
-------

Two longer records run the model outside CI. ``make model-dnl`` runs
``dac_codes.sp`` on six tt mismatch samples of the DAC block, with the core
extracted, and takes the unit sigma of each range from the rms of its steps. The
rms are taken about zero, so they include the block's systematic error. It then
draws one normal deviation a unit and one for the sink total, and reports DNL and
net DC over 1000 model samples (``doc/records/model_dnl.txt``). The unit sigma
on range 1 is 0.53%, and the worst of 1000 samples is 0.021 LSB of DNL and
0.120 LSB of net DC, against 0.019 and 0.132 LSB in the worst of the 30
transistor samples of ``dac_lin`` and ``balance``. ``make model-loads`` reports the output
amplitude against the electrode load on ranges 1 and 7
(``doc/records/model_loads.txt``) and plots it into ``doc/model_loads.png``.

.. image:: model_loads.png

Outside the electrode window (EL more than 0.15 V from CE) the model's output is
its clipped amplifier and buffer, whose levels come from a DC sweep. No
whole-circuit run has checked those loads yet.

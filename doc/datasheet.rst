Skomon electrode-contact monitor
================================

Skomon is an analog hard macro on IHP SG13G2 for an implantable
neuromuscular stimulator. Between stimulation pulses you release its power-down,
and it drives a charge-balanced stepped sine of current into one electrode,
amplifies the electrode voltage against the counter electrode for the chip's
ADC, and powers down again when you assert PD. From the release of PD, OUT is
settled within 3 mV in less than 2 us at every corner.

The DAC's reference current is the drain current of an sg13_hv NMOS whose gate
sits near its zero-temperature-coefficient (ZTC) voltage. An rppd divider takes
that voltage from the 1.26 V reference on VREF, so the current depends on no
on-chip resistor value, and it moves by at most 2.1% from -10 to 85 C at any
process corner. A range mirror scales it to an LSB of 0.5 uA times RANGE, a
thermometer-coded array of 31 cascoded PMOS sources steps the electrode
current, and a cascoded NMOS sink of 16 units removes mid-scale, so the
electrode receives (code - 16) LSB. A two-stage Miller op-amp with a gain of 4
and a folded-cascode buffer give OUT = VREF + 4 (V(EL) - V(CE)) into the ADC's
2 pF sampling capacitor.

Every analog device is 3.3 V sg13_hv MOS, rppd, rhigh or cap_cmim. The
sequencer is synthesised on sg13g2_stdcell at 1.2 V, and 35 sg13_hv level
shifters carry its lines into the analog supply.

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
     - 160 kHz, one sine phase a cycle (10 kHz sine)
   * - PD
     - input
     - VDDD
     - 1 powers everything down at once and resets the sequencer, 0 starts a
       measurement at once
   * - RANGE[2:0]
     - input
     - VDDD
     - LSB = 0.5 uA x RANGE, 0 keeps the DAC off
   * - TEST_EN
     - input
     - VDDD
     - 1 at release selects a static test code and no sine
   * - TEST_CODE[4:0]
     - input
     - VDDD
     - static code while TEST_EN is 1 and no sine runs
   * - READY
     - output
     - VDDD
     - 1 exactly while the sine runs

Operation
---------

A measurement starts when you release PD. The analog blocks start at once, and
the DAC takes its code and range straight from the pins: code 16 (no net
current) with TEST_EN low, or TEST_CODE with TEST_EN high. The release is
synchronised by two flip-flops. On the second rising CLK edge after the
release the sine starts and READY rises. The sequencer then steps two periods
of a 16-phase sine, one phase a clock cycle, with codes 16, 22, 27, 30, 31, 30,
27, 22, 16, 10, 5, 2, 1, 2, 5, 10, whose mean is exactly 16. On the 33rd edge
after the sine started, the lines return to code 16 and READY falls on the same
edge. The DAC then holds code 16 until you assert PD again.

.. list-table:: Timing of a measurement at 160 kHz
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time after the release of PD
   * - analog on, code 16 or TEST_CODE on the DAC
     - a few gate delays
   * - OUT settled within 3 mV (test code 31, range 1, 10 kOhm)
     - 1.1 to 1.6 us (wake)
   * - sine starts, READY rises
     - second rising CLK edge, 6.25 to 12.5 us
   * - sine ends, code 16, READY falls
     - 32 clock cycles (200 us) after READY rose

RANGE follows its pins until the sine starts and is held in a register while it
runs, so the whole sine runs at one range. A change of TEST_EN or TEST_CODE
while the sine runs takes effect when the sine ends. A measurement released
with TEST_EN high runs no sine at all, and READY stays low in it.

Power-down cuts a sine
~~~~~~~~~~~~~~~~~~~~~~

PD acts at once whatever the clock does, because it is the one control that
stops the DAC even with a stopped clock. A PD asserted while READY is high cuts
the sine and leaves charge in the electrode. The running sum of (code - 16)
over a period peaks at 77 LSB clock cycles after phase 8, which is 481 LSB us.
Assert PD only while READY is low to leave no charge behind.

.. list-table:: Largest charge left by a PD during the sine
   :header-rows: 1
   :widths: 20 20 30 30

   * - RANGE
     - LSB (uA)
     - bound, 481 LSB us (nC)
     - measured (nC)
   * - 1
     - 0.5
     - 0.24
     - @PDCUT1@
   * - 2
     - 1.0
     - 0.48
     - scaled, @PDCUT2@
   * - 3
     - 1.5
     - 0.72
     - scaled, @PDCUT3@
   * - 4
     - 2.0
     - 0.96
     - scaled, @PDCUT4@
   * - 5
     - 2.5
     - 1.20
     - scaled, @PDCUT5@
   * - 6
     - 3.0
     - 1.44
     - scaled, @PDCUT6@
   * - 7
     - 3.5
     - 1.68
     - scaled, @PDCUT7@

@PDCUTTEXT@

Stopped clock
~~~~~~~~~~~~~

If CLK stops, the sequencer holds the code on the DAC, and the electrode keeps
receiving (code - 16) LSB until you assert PD or the clock returns. With CLK
stopped in the positive half of the sine on range 7 this is up to 52.5 uA of
DC. Assert PD whenever the clock may stop.

Power-up and the logic supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PD is the sequencer's only reset. Hold PD high while VDDD comes up, or assert it
once before the first measurement. Until PD has been high once, the
sequencer's flip-flops hold whatever state they powered up in, so the DAC can
start a sine of its own, which ends within 35 clock cycles. The PD level shifter
forces power-down whenever VDDD is absent or below about 0.4 to 0.6 V, so the
macro stays off when VDDA comes up first and when VDDD is lost while it runs.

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

Electrical characteristics
--------------------------

@TABLE@

Plots
-----

.. figure:: wake.png

   OUT after the release of PD, test code 31 on range 1 into 10 kOhm, less its
   final value, at each corner. @WAKEPLOT@

.. figure:: iref_temperature.png

   Reference current against temperature at each corner's process and supply.
   @IREFPLOT@

.. figure:: dnl.png

   Worst DNL of each code over eight mismatch samples at tt, on every range,
   from the extracted DAC core. @DNLPLOT@

.. figure:: amplitude_load.png

   OUT's 10 kHz amplitude against the electrode load, lowest and top ranges,
   from the real-number model. @LOADPLOT@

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

The amplifier is linear for V(EL) within 0.15 V of V(CE), so a 15 LSB peak
reads up to 20 kOhm on range 1 and 2.86 kOhm on range 7. Choose the highest
range whose peak stays in that window.

@LOADSTEXT@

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
the chip's simulations, with the macro's pins and the sequencer inside. @MODELTEXT@

Verification
------------

@VERIFTEXT@

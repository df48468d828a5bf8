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

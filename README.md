# Skomon

Skomon is an electrode-contact monitor, an analog hard macro on IHP SG13G2 for an implantable neuromuscular stimulator. Between stimulation pulses it wakes from power-down, drives a charge-balanced stepped sine of current into one electrode, amplifies the electrode voltage against the counter electrode for the chip's ADC, and powers down again. Its reference current comes from an sg13_hv NMOS biased near its zero-temperature-coefficient (ZTC) gate voltage, which an rppd divider takes from the chip's 1.26 V reference.

```
 VREF ──► ztc_ref ──IREF──► range_mirror ──IM──► dac_array ──────────► EL ──┬── electrode ── CE
             │                   ▲ RNG              ▲ TH, THB                │                 │
             │ IBAMP, IBBUF      │                  │                        ▼                 ▼
             └───────────────────┼──────────────────┼─────────────►  diff_amp (gain 4) ◄────────
                                 │                  │                        │ AOUT
 PD, CLK, RANGE, TEST_EN, ──► skomon_seq ──► level_shifter x35               buffer ──► OUT (2 pF)
 TEST_CODE                     (1.2 V)        (PD, RNG, TH)
```

The electrode receives (code - 16) LSB, with LSB = 0.5 uA x RANGE, and OUT = VREF + 4 (V(EL) - V(CE)).

The PD level shifter forces PD high whenever VDDD is absent or below about 0.4 to 0.6 V, so the macro stays powered down when VDDA comes up first or VDDD is lost while it runs.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff sim signoff/skomon.toml BENCH --corner CORNER` in ngspice with the kit's corner models, nominal devices unless a row says otherwise. The whole-circuit rows (wake, sine, supply, balance, failsafe) ran the sequencer in Icarus through ngspice's d_cosim. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives).

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| wake-up to 3 mV, code 31, range 1, 10 kOhm (us) | at most 5 | 1.18 | 1.42 | 1.03 | wake |
| 10 kHz output amplitude, range 1, 10 kOhm (V) | 0.285 to 0.315 at tt | 0.302 | 0.244 | 0.373 | sine |
| amplitude against 4 x 10 kOhm x 15 LSB of the corner (%) | -5 to 5 | 0.90 | 0.81 | 0.95 | sine |
| active current less the DAC sources (uA) | at most 400 at tt | 142 | 115 | 175 | supply |
| power-down current, VDDA and VREF (nA) | at most 100 at fast_hot | 4.6 | 4.1 | 13.0 | supply |
| net DC current, full sequence, worst range (LSB) | at most 0.25 | 0.052 | 0.056 | 0.054 | balance |
| IREF drift, -10 to 85 C (%) | at most 5 | 0.72 | 2.02 | 2.01 | ref |
| IREF at 27 C (uA), untrimmed | reported | 4.00 | 3.24 | 4.94 | ref |
| amplifier phase margin with the buffer (deg) | at least 55 | 85.3 | 86.0 | 84.0 | amp_loop |
| buffer phase margin into 2 pF (deg) | at least 55 | 80.3 | 81.5 | 78.8 | buf_loop |
| OUT deviation over EL = CE +/- 0.15 V (mV) | at most 12 | 0.95 | 0.79 | 1.19 | window |
| worst DNL over all codes and ranges (LSB) | at most 0.5 | 9e-9 | 5.3e-6 | 2.0e-6 | dac_lin |
| smallest step (LSB) | at least 0 | 1.0000 | 1.0000 | 1.0000 | dac_lin |
| worst INL, end-point line (LSB) | at most 0.5 (stretch) | 7e-8 | 5.3e-6 | 2.0e-6 | dac_lin |
| range ratio error, ranges 2 to 7 (%) | at most 3 | 0.11 | 0.12 | 0.05 | dac_lin |
| top-range compliance, EL 1.0 to 2.0 V (LSB) | at most 1 (stretch) | 0.017 | 0.017 | 0.019 | compliance |
| level shifter delay, PD shifter included (ns) | at most 50 | 5.4 | 7.8 | 4.6 | level_shifter |
| VDDD below which PD is forced (V) | reported | 0.52 | 0.60 | 0.41 | level_shifter |
| electrode current without VDDD, ranges 1 and 7 (nA) | at most 1 | 0.052 | 0.044 | 0.19 | failsafe |
| VDDA and VREF current without VDDD (nA) | at most 100 | 5.1 | 4.7 | 13.4 | failsafe |

The DNL, monotonicity, range ratio and net DC rows are judged on 30 mismatch samples at every corner by `signoff run`, and the figures above are nominal runs. The dac_lin and compliance benches drive the array's lines at VDDA level without the level shifters and take one operating point for each code. Of 30 dac_lin mismatch samples at tt (seed 1), all finish, with a worst DNL of 0.016 LSB, a smallest step of 0.984 LSB and a worst range ratio error of 1.14%. The wake-up figure at slow_cold and fast_hot was taken before the range mirror units changed from 4 um by 4 um to 1.5 um by 8 um, which moved it from 1.10 to 1.18 us at tt. Many balance mismatch samples at tt stop with 'timestep too small' at node VREF within 1 us of a power-down release, and those that finish give a worst net DC of 0.04 to 0.13 LSB, so the net DC row stands in `signoff/pending`.

## Using the repository

Set up a fresh machine and run the main job (tests, then the whole sign-off):

    bash .ci/run

Set up the test runner and pass the tests:

    make setup test

The project needs `signoff`, the project's sign-off command, which is installed on every machine with ngspice, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run signoff/skomon.toml` whose last line is `SIGNOFF PASS` is signed off. Until every row and part is built and met, the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists what is still open.

The DAC core (cells/dac_core.spice) is drawn by a KLayout script. Draw it into build/gds/dac_core.gds and judge it alone (DRC, LVS and its offset row at every corner) with:

    make layout
    signoff run signoff/dac_core.toml

While designing, run one bench at one corner with `make BENCH CORNER=slow_cold` (for example `make sine CORNER=tt`), or every bench at every corner, one after another, with `make corners`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and skomon_top.spice, which wires them |
| rtl/ | the sequencer, skomon_seq.sv |
| benches/ | ngspice benches, the whole-circuit fixture and measure.py, which reads the whole-circuit waveforms |
| layout/ | the DAC core's layout script, dac_core.py, and plot.py, which draws doc/dac_core_layout.png |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of measure.py, and planted faults under tests/faults |
| doc/ | the design review table and the design notes |

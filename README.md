# Skomon

Skomon is an electrode-contact monitor, an analog hard macro on IHP SG13G2 for an implantable neuromuscular stimulator. Between stimulation pulses it wakes from power-down, drives a charge-balanced stepped sine of current into one electrode, amplifies the electrode voltage against the counter electrode for the chip's ADC, and powers down again. Its reference current comes from an sg13_hv NMOS biased near its zero-temperature-coefficient (ZTC) gate voltage, which an rppd divider takes from the chip's 1.26 V reference.

```
 VREF ──► ztc_ref ──IREF──► dac (dac_core drawn, dac_bias) ─────────────► EL ──┬── electrode ── CE
             │                   ▲ RNG, RNGB     ▲ TH, THB                       │                 │
             │ IBAMP, IBBUF      │               │                               ▼                 ▼
             └───────────────────┼───────────────┼───────────────────►  diff_amp (gain 4) ◄────────
                                 │               │    PD, PDB                    │ AOUT
 PD, CLK, RANGE, FREQ,   ──► skomon_seq ──► level_shifter x35 ──► supervisor     buffer ──► OUT (2 pF)
 TEST_EN, TEST_CODE            (1.2 V)       level_shifter_pd ──►  (VDDD low)
                                                                      └──► ABORT
```

The electrode receives (code - 16) LSB, with LSB = 0.5 uA x RANGE, and OUT = VREF + 4 (V(EL) - V(CE)). The sequencer steps two periods of the cosine table 31, 28, 24, 19, 13, 8, 4, 1, 1, 4, 8, 13, 19, 24, 28, 31, each code 2^FREQ clock cycles long, so the sine runs at 10 kHz / 2^FREQ from a 160 kHz clock.

The sequencer lets only PD cut a sine: RANGE and FREQ are held while the sine runs, TEST_EN is sampled once at the first clock edge after release, a TEST_EN or TEST_CODE change waits for the sine's end, and READY is high exactly while it runs, so the host can assert PD without leaving charge in the electrode.

The PD level shifter forces PD high whenever VDDD is absent or below about 0.4 to 0.6 V, so the macro stays powered down when VDDA comes up first or VDDD is lost while it runs. Above that, the supervisor powers the analog part down and raises ABORT when VDDD falls below about 0.94 V while PD is low, and only PD clears it. The clock-loss watchdog of the plan is not in the circuit yet, so a stopped clock holds the last code until PD.

## Results

doc/datasheet.rst is the user guide: pins, operation and timing, the charge that a power-down in mid-sine leaves, loads, layout, the model and the plots. Its table of electrical characteristics and the one below hold the same figures.

The figures come from the CI run of commit 2f814e6 (`.ci/run` on a clean clone with an empty HOME, run on the development machine), whose `signoff run` ended in SIGNOFF PASS for both signoff/skomon.toml and signoff/dac_core.toml. Every bench that contains the DAC core (`dac_core`) simulates its drawn layout, extracted with wiring capacitance; every other block is simulated from its schematic, and signoff's table calls such a mixed netlist "schematic". The whole-circuit benches run the sequencer in Icarus through ngspice's d_cosim. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). Figures are nominal unless the row says samples. The model rows compare the real-number model with the transistors at the same corner.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| wake-up to 3 mV of final OUT, code 31, range 1, 10 kOhm (us) | at most 5 | 1.33 | 1.55 | 1.15 | wake |
| 10 kHz amplitude of OUT, range 1, 10 kOhm (V) | 0.285 to 0.315 at tt | 0.294 | 0.237 | 0.361 | sine |
| amplitude against 4 x 10 kOhm x 15 LSB of the corner (%) | -5 to 5 | -1.71 | -1.79 | -1.65 | sine |
| OUT settled within 3 mV after a code edge (us) | reported | 0.31 | 0.34 | 0.28 | sine |
| LSB on range 1 (uA), untrimmed | reported | 0.498 | 0.402 | 0.612 | sine |
| active current less the DAC sources, range 1 (uA) | at most 400 at tt | 143 |  |  | supply |
| power-down current, VDDA and VREF (nA) | at most 100 at fast_hot |  |  | 13.8 | supply |
| net DC, full sequence, worst range (LSB) | at most 0.25 | 0.049 | 0.051 | 0.051 | balance |
| net DC, worst of 30 tt samples (LSB) | at most 0.25 | 0.155 |  |  | balance |
| worst DNL, all codes and ranges, 30 tt samples (LSB) | at most 0.5 | 0.019 |  |  | dac_lin |
| smallest step, 30 tt samples (LSB) | at least 0 | 0.984 |  |  | dac_lin |
| range ratio error, ranges 2 to 7, 30 tt samples (%) | at most 3 | 1.10 |  |  | dac_lin |
| worst INL, end-point line (LSB) | at most 0.5 (stretch) | 7.1e-8 | 6.7e-8 | 7.9e-8 | dac_lin |
| worst INL, 30 tt samples (LSB), printed |  | 0.043 |  |  | dac_lin |
| top-range compliance, EL 1.0 to 2.0 V (LSB) | at most 1 (stretch) | 0.016 | 0.015 | 0.018 | compliance |
| IREF drift, -10 to 85 C (%) | at most 5 | 0.72 | 2.02 | 2.01 | ref |
| IREF at 27 C (uA), untrimmed | reported | 4.00 | 3.24 | 4.94 | ref |
| amplifier phase margin, loaded by the buffer (deg) | at least 55 | 85.3 | 85.9 | 84.0 | amp_loop |
| buffer phase margin into 2 pF (deg) | at least 55 | 80.3 | 81.5 | 78.8 | buf_loop |
| OUT deviation from VREF + 4 (EL - CE), EL = CE +/- 0.15 V (mV) | at most 12 | 0.91 | 0.73 | 1.16 | window |
| network DC from EL at EL = CE, range-1 LSB | at most 0.05 | 0.029 | 0.021 | 0.044 | window |
| level shifter delay, PD shifter included (ns) | at most 50 | 5.4 | 7.8 | 4.6 | level_shifter |
| electrode current without VDDD, ranges 1 and 7 (nA) | at most 1 | 0.14 | 0.15 | 0.22 | failsafe |
| VDDA and VREF current without VDDD (nA) | at most 100 | 6.7 | 6.9 | 16.2 | failsafe |
| supervisor trip, VDDD falling (V) | 0.90 to 1.03 | 0.941 | 0.941 | 0.940 | supervisor |
| supervisor release, VDDD rising (V) | at most 1.08 | 0.982 | 0.981 | 0.982 | supervisor |
| supervisor hysteresis (mV) | at least 20 | 41.6 | 40.2 | 41.8 | supervisor |
| supervisor decision after a release with VDDD at 0.88 V (us) | at most 5 | 0.33 | 0.46 | 0.23 | supervisor |
| supervisor current, VDDA and VREF, PD low (uA) | at most 2 | 0.97 | 0.67 | 1.57 | supervisor |
| electrode current change with VDDD at 1.08 V (%) | at most 2 | 1.9e-5 | 1.7e-5 | 0 | brownout |
| electrode current, VDDD at 0.75 and 0.3 V, ranges 1 and 7 (nA) | at most 1 | 0.38 | 0.38 | 0.44 | brownout |
| VDDA and VREF current, supervisor tripped (uA) | at most 3 | 1.39 | 0.98 | 2.08 | brownout |
| electrode current after a dip to 0.3 V, PD low (nA) | at most 1 | 0.13 | 0.13 | 0.22 | brownout |
| ABORT and PDA held after the dip, lower of the two over its rail | at least 0.9 | 1 | 1 | 1 | brownout |
| restart after PD, against the first range-7 run | 0.95 to 1.05 | 1 | 1 | 1 | brownout |
| EL current in power-down, EL at VSS, CE or VDDA (nA) | reported | 0.25 | 0.11 | 1.35 | pd_electrode |
| net DC into Randles cell, 10 kOhm, short, 10 kOhm after an open, worst (LSB) | at most 0.25 | 0.053 | 0.056 | 0.056 | loads |
| amplitude into 10 kOhm after an open, against 4 x 10 kOhm x 15 LSB (%) | -5 to 5 | -1.72 | -1.80 | -1.67 | loads |
| amplitude into the Randles cell, range 7 (V) | reported | 0.207 | 0.168 | 0.255 | loads |
| charge left by PD at the running sum's peak, range 1 (LSB us) | at most 290 | 233.0 | 232.3 | 234.1 | pdcut |
| 5 kHz amplitude at FREQ = 1 against 4 x 10 kOhm x 15 LSB (%) | -5 to 5 at tt | -1.68 |  |  | slow_sine |
| model amplitude against the transistors (%) | -2 to 2 | 0.072 | 0.154 | 0.014 | model |
| model range ratio error (%) | at most 3 | 0.112 | 0.122 | 0.052 | model_dac |
| source-sink offset of the drawn core alone, code 16 (LSB) | at most 0.05 | 0.0065 | 0.018 | 0.0042 | core_offset (dac_core) |
| sequencer testbench failures | 0 | 0 |  |  | logic |
| unknown outputs after reset | 0 | 0 |  |  | logic |
| violations of the sequencer (routing, antenna, slew, capacitance, fanout) | 0 | 0 |  |  | flow |
| setup and hold slack, slow Liberty, 5% derate (ns) | at least 0 | 4373 and 0.300 |  |  | flow |
| setup and hold slack, fast Liberty, 5% derate (ns) | at least 0 | 4374 and 0.094 |  |  | flow |

The DNL, monotonicity, range-ratio and net DC rows take 30 fixed-seed mismatch samples at tt, and all 30 samples of each ran to their end. The net DC samples come from the lean `balance` bench, which holds the analog core less its buffer with its control lines driven at VDDA; on four seeds it read within 0.0044 LSB of the whole chain on every range (doc/design_notes.rst, `make balance-chain`). The planted faults were each caught: `ztc_wrong_tap` by iref_drift, `network_r1_200k` by network_dc, `range_x2_x4_swapped` by model_range_ratio, `range_unfrozen` and `freq_unregistered` by logic_bench and, in signoff/dac_core.toml, `dac_core_dummy_on_gp` by LVS.

## CI cost

CI's cost is gated on ngspice's own counts, which do not depend on the machine's speed or load. Every deck prints `rusage totiter equations` at its end, and `benches/cost_report.py` weighs each run's Newton iterations by its circuit equations, because device evaluation is most of a run's CPU and a whole-chain iteration costs nearly twice a lean one. It reads every ngspice run that `signoff run` leaves, the planted faults' reruns included, sums the weighted counts bench by bench and for the whole run, and fails `.ci/run` when a bench passes its limit in `benches/cost_limits.toml`, when the whole run passes 0.7 of the count of commit 8dfcd04, when a bench has no limit, or when a run has no counts. The logic bench and the flow run no circuit and are listed by name with their reason.

CPU and wall time gate nothing. The report prints the CPU time of each configuration and of the whole run, and the wall time of each bench's runs. Before the sign-off, `.ci/run` times a fixed calibration deck alone (`benches/calibration.sp`, a ring of 51 sg13_hv inverters, a weighted count of 4.10e7), and the report states the whole run's CPU in units of that deck, so that runs on two machines can be compared. ngspice's own times are wall-clock times, so a single bench's CPU time is not measured.

Weighted counts of commit 8dfcd04 (its sign-off with only the `rusage` lines added) and of commit 2f814e6, bench by bench, the planted faults' reruns under their own names, with the wall time of each bench's runs in the CI run of 2f814e6:

| bench | runs | 8dfcd04 | 2f814e6 | ratio | wall time of its runs (min) |
|---|---|---|---|---|---|
| balance | 33 | 5.72e+09 | 3.8e+09 | 0.66 | 44.2 |
| loads | 3 | 1.16e+09 | 9.63e+08 | 0.83 | 12.3 |
| brownout | 3 | 8.63e+08 | 8.38e+08 | 0.97 | 11.2 |
| dac_lin | 33 | 8.58e+08 | 8.58e+08 | 1.00 | 12.1 |
| model | 15 | 6.79e+08 | 3.6e+08 | 0.53 | 5.2 |
| failsafe | 3 | 4.76e+08 | 3.84e+08 | 0.81 | 5.9 |
| compliance | 3 | 4.34e+08 | 1.15e+07 | 0.03 | 0.3 |
| fault:range_x2_x4_swapped | 3 | 3.81e+08 | 9.9e+07 | 0.26 | 1.6 |
| sine | 3 | 3.27e+08 | 2.78e+08 | 0.85 | 4.1 |
| model_dac | 3 | 3.13e+08 | 9.9e+07 | 0.32 | 1.2 |
| wake | 3 | 1.81e+08 | 1.56e+08 | 0.86 | 2.7 |
| pdcut | 3 | 1.42e+08 | 1.11e+08 | 0.78 | 1.4 |
| supply | 2 | 1.11e+08 | 9.09e+07 | 0.82 | 1.4 |
| pd_electrode | 3 | 6e+07 | 6e+07 | 1.00 | 0.9 |
| level_shifter | 3 | 5.74e+07 | 5.74e+07 | 1.00 | 0.7 |
| slow_sine | 1 | 2.82e+07 | 2.31e+07 | 0.82 | 0.2 |
| fault:ztc_wrong_tap | 3 | 1.93e+07 | 1.93e+07 | 1.00 | 0.5 |
| ref | 3 | 1.93e+07 | 1.93e+07 | 1.00 | 0.2 |
| supervisor | 3 | 1.79e+07 | 1.79e+07 | 1.00 | 0.2 |
| buf_loop | 3 | 9.87e+06 | 9.87e+06 | 1.00 | 0.2 |
| amp_loop | 3 | 6.98e+06 | 6.98e+06 | 1.00 | 0.1 |
| window | 3 | 5.24e+06 | 5.24e+06 | 1.00 | 0.1 |
| fault:network_r1_200k | 3 | 4.76e+06 | 4.76e+06 | 1.00 | 0.1 |
| dac_core: core_offset | 3 | 2.73e+06 | 2.73e+06 | 1.00 | 0.1 |
| whole run | | 1.188e+10 | 8.279e+09 | 0.697 | |

Both runs were made on the 8-core development machine (AMD EPYC), the second as `.ci/run` on a clean clone with an empty HOME and ../shared beside it. That run printed 110.4 CPU-minutes for the whole run (109.0 for signoff/skomon.toml, 0.6 for signoff/dac_core.toml), 205 calibration decks of 32.3 CPU-s each, and took about 19 minutes of wall time, 16.5 of them in signoff/skomon.toml. The sign-off of 8dfcd04 took 134.3 CPU-minutes and 24.5 minutes of wall time on the same machine. Two later clean-clone runs on the same machine, of b899697 and 34d32ec, printed the same weighted counts bench by bench (0.697 of 8dfcd04's), 112.7 and 102.9 CPU-minutes for the whole run (264 and 202 calibration decks of 25.6 and 30.5 CPU-s), and 17.1 and 15.4 minutes of wall time in signoff/skomon.toml, so the CPU of one commit moves by 10% between runs while its counts do not. A clean-clone `.ci/run` of 0e2de68 (design notes and signoff/pending only since 34d32ec) on the same machine printed the same weighted count, 8.2792e9, 1.000 of 2f814e6's and 0.697 of 8dfcd04's, with 127.8 CPU-minutes for the whole run (126.7 for signoff/skomon.toml), 311.5 calibration decks of 24.6 CPU-s, and 19.4 minutes of wall time in signoff/skomon.toml. Clean-clone `.ci/run` runs of 6c3ab18 and b248c63 (design notes and signoff/pending only since 0e2de68) on the same machine printed the same weighted count again, 8.2792e9, 0.697 of 8dfcd04's, with 115.2 and 123.1 CPU-minutes for the whole run (247.1 and 224.2 calibration decks of 28.0 and 32.9 CPU-s) and 17.1 and 18.3 minutes of wall time in signoff/skomon.toml. Since commit 238289b, `supply` starts from 0 V supplies, holds PD for 150 us and judges the wake-up after power-up at all three corners. A clean-clone `.ci/run` of 2d0c356 on the same machine counted 9.040e7 for its three runs against 9.09e7 for the two runs above, and 8.2787e9 for the whole run, 0.99994 of 0afc439's 8.2792e9 and 0.697 of 8dfcd04's, with every other bench's count unchanged; it printed 108.8 CPU-minutes for the whole run (107.6 for signoff/skomon.toml, 0.5 for signoff/dac_core.toml), 263.5 calibration decks of 24.8 CPU-s, and 16.4 minutes of wall time in signoff/skomon.toml. Balance is still 46% of the count, and `loads`, `dac_lin` and `brownout` about 11% each. doc/design_notes.rst gives the price of every lever on one sequence, and those that stopped a run and were not taken.

Figures at the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, transistors against passives, and the logic supply against the analog supply) are in doc/design_notes.rst, from `make crossings`.

## Layout

The DAC core is drawn by `layout/dac_core.py`, a KLayout script that places the kit's PCells and straight wires: 63 PMOS units (16 master, 31 sources, 16 copy) in a common-centroid 8 by 8 array, 32 NMOS units (16 master, 16 sinks) in a common-centroid 4 by 8 array, each ringed by dummies, the sources' cascodes and switches at the row ends, and the range mirror interdigitated in one row. `signoff run signoff/dac_core.toml` judges it alone: zero DRC errors in the kit's deck, an LVS match, and the core's own source-sink offset at code 16 (0.018 LSB at the worst corner in the same run, at most 0.05) at every corner.

![DAC core layout, drawn by make layout-png](doc/dac_core_layout.png)

## Using the repository

Set up a fresh machine and run the main job (tests, then the whole sign-off):

    bash .ci/run

Set up the test runner and pass the tests:

    make setup test

The project needs `signoff`, the project's sign-off command, which is installed on every machine with ngspice, Icarus Verilog, OpenROAD, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run signoff/skomon.toml` whose last line is `SIGNOFF PASS` is signed off. Until every row and part is built and met, the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists what is still open.

Draw the DAC core into build/gds/dac_core.gds, and redraw doc/dac_core_layout.png, with `make layout` and `make layout-png` (both need `PYTHON_EXE`, a Python with the klayout module). `make signoff` draws the core and runs `signoff run` on every configuration in signoff/.

Redraw the datasheet's wake-up, IREF, DNL and timing plots from fresh runs with `make plots` (it installs matplotlib, runs `wake` and `ref` at every corner, eight `dac_lin` samples and one `sine` at tt, and takes about 10 minutes on two cores). To redraw the timing diagram alone, run `sine` at tt into a folder of your own and give its run folder to the script, for example `signoff sim signoff/skomon.toml sine --corner tt --samples 0 --out build/sine` and then `python3 benches/plots.py timing build/sine/spec/sine/tt doc`. The sequencer's testbench around the model and its reset test run with `make logic`.

Run the model's longer records, DNL and net DC under mismatch and the amplitude against load, with `make model-dnl` and `make model-loads`. Their results are in doc/records. `make model-params` regenerates the model's corner parameter files in rtl/params from block runs, and `iverilog -g2012 -f rtl/skomon_model.f` compiles the model.

`make balance-chain` runs the lean balance bench and the whole chain (sequencer in d_cosim, kit cells and level shifters) on the same four tt mismatch samples and prints each range's net DC, for the comparison in doc/design_notes.rst. It costs about 40 CPU-minutes. After a change to the sequencer's table or timing, rewrite the lean bench's lines with `python3 benches/lines.py balance --output benches/balance_lines.spice`; a test fails while they differ.

`make holds` sweeps the power-down time before a release from 5 to 200 us, after a 1 us ramp of both supplies and after 40 us of a measurement into an open electrode, at the three corners (benches/holds.sp, 24 whole-circuit runs outside CI, about 35 CPU-minutes), for the datasheet's 150 us and the table in doc/design_notes.rst.

While designing, run one bench at one corner with `make BENCH CORNER=slow_cold` (for example `make sine CORNER=tt`), or every bench at every corner, one after another, with `make corners`. `make crossings` runs the shortest benches at the corner crossings outside CI.

`make flow` puts the sequencer through the stock OpenROAD flow in `$FLOW_HOME` (platform ihp-sg13g2) into build/flow. It runs on one thread and takes about 1.5 minutes. The routed block is then timed in one session with the slow Liberty of sg13g2_stdcell and in another with the fast one, each with a 5% derate. Wiring is extracted with the platform's rules, scaled by 1.1 for the slow corner and 0.9 for the fast one. The script prints the violations (detailed-route DRC, antenna, unrouted nets, and the max-slew, max-capacitance and max-fanout violators at each Liberty corner, each by name) and the worst setup and hold slack at each corner. The host's pins are asynchronous, so the constraints time only paths from the sequencer's flip-flops. `flow/run.sh DIR` does the same into another folder outside `$FLOW_HOME`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, skomon_core.spice, which wires the analog blocks, and skomon_top.spice, which adds the level shifters and the supervisor |
| rtl/ | the sequencer, skomon_seq.sv, and the macro's real-number model, skomon_model.sv (doc/model.rst) |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and report |
| benches/ | ngspice benches, the whole-circuit fixture (chip_bench.spice) and the lean fixture of the analog core (lean_bench.spice), lines.py, which writes the lean benches' control lines (balance_lines.spice), measure.py, which reads the whole-circuit waveforms, cost_report.py and cost_limits.toml, CI's cost report and its limits, calibration.sp, the calibration deck, chain.toml, the whole-chain balance bench outside CI, holds.sp and holds.toml, the power-down time sweep outside CI, logic/, the sequencer's testbench and reset test, and model/, the model's benches and records |
| layout/ | the DAC core's layout script, dac_core.py, and plot.py, which draws doc/dac_core_layout.png |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of measure.py, lines.py, cost_report.py, the DAC linearity deck's completeness checks, the model bench's reductions and the model, and planted faults under tests/faults |
| doc/ | the datasheet, the model's guide, the design review table, the design notes, the plots and records/, the model's long records |

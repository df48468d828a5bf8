* Skomon power-down in the middle of a sine, range 1, 10 kOhm

.include benches/chip_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* Power-down released at 20 us and asserted again at the end of phase 3
* READY rises at 28.125 us, so phase 3 (code 19) ends on the clock edge at
* 53.125 us, where the running sum of the code peaks at 38 LSB cycles.
VPDS PDS 0 pwl(0 {vddl} 20u {vddl} 20.005u 0 53.125u 0 53.13u {vddl})
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, sequencer running
VRANGE2 RANGE2 0 0
VRANGE1 RANGE1 0 0
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VTEST TEST_EN 0 0
VCODE4 TEST_CODE4 0 0
VCODE3 TEST_CODE3 0 0
VCODE2 TEST_CODE2 0 0
VCODE1 TEST_CODE1 0 0
VCODE0 TEST_CODE0 0 0

* Settings of the balance bench
* ngspice cuts trtol to 1 for the sequencer's XSPICE devices, and xtrtol sets it to
* balance's 10. The step bounds over each wake-up timer's trip keep that from stopping.
.option reltol=1e-3 klu
.include benches/pdcut_breakpoints.spice

.control
set num_threads=1
set xtrtol=10
save i(VLOAD) v(READY)
tran 10n 105u 0 0.2u
wrdata pdcut.dat i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

* Skomon wake-up from power-down, test code 31, range 1, 10 kOhm

.include benches/chip_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* Power-down released at 20 us after a long power-down
VPDS PDS 0 pwl(0 {vddl} 20u {vddl} 20.005u 0)
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, test code 31
VRANGE2 RANGE2 0 0
VRANGE1 RANGE1 0 0
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VTESTS TESTS 0 {vddl}
RTEST_EN TESTS TEST_EN 1k
RTEST4 TESTS TEST_CODE4 1k
RTEST3 TESTS TEST_CODE3 1k
RTEST2 TESTS TEST_CODE2 1k
RTEST1 TESTS TEST_CODE1 1k
RTEST0 TESTS TEST_CODE0 1k

.control
set num_threads=1
save v(OUT) v(EL) v(READY)
tran 10n 145u 0 0.2u
wrdata wake.dat v(OUT)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

* Skomon whole sequence, range 1, 10 kOhm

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

* Loosen reltol and use KLU, as in the long sequences
.option reltol=1e-3 klu

.control
set num_threads=1
save v(OUT) v(EL) v(READY) i(VLOAD) v(PD) v(CLK) v(ABORT)
tran 10n 250u 0 0.2u
wrdata sine.dat v(OUT) i(VLOAD) v(READY)

* keep the host pins for the datasheet's timing diagram
wrdata sine_pins.dat v(PD) v(CLK) v(ABORT)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

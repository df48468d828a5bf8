* Skomon charge balance through the whole chain, full sequence on ranges 1 to 7, 10 kOhm

.include benches/chip_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* One sequence a range, each released 250 us after the last
VPDS PDS 0 pwl(
+ 0 {vddl} 20u {vddl} 20.005u 0 230u 0 230.005u {vddl} 270u {vddl} 270.005u 0
+ 480u 0 480.005u {vddl} 520u {vddl} 520.005u 0 730u 0 730.005u {vddl}
+ 770u {vddl} 770.005u 0 980u 0 980.005u {vddl} 1020u {vddl} 1020.005u 0
+ 1230u 0 1230.005u {vddl} 1270u {vddl} 1270.005u 0 1480u 0 1480.005u {vddl}
+ 1520u {vddl} 1520.005u 0 1730u 0 1730.005u {vddl})
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range steps in power-down
VRANGE0S RANGE0S 0 pwl(
+ 0 {vddl} 245u {vddl} 245.005u 0 495u 0 495.005u {vddl} 745u {vddl} 745.005u 0
+ 995u 0 995.005u {vddl} 1245u {vddl} 1245.005u 0 1495u 0 1495.005u {vddl})
RRANGE0 RANGE0S RANGE0 1k
VRANGE1S RANGE1S 0 pwl(
+ 0 0 245u 0 245.005u {vddl} 745u {vddl} 745.005u 0 1245u 0 1245.005u {vddl})
RRANGE1 RANGE1S RANGE1 1k
VRANGE2S RANGE2S 0 pwl(
+ 0 0 745u 0 745.005u {vddl})
RRANGE2 RANGE2S RANGE2 1k

* Sequencer running
VTEST TEST_EN 0 0
VCODE4 TEST_CODE4 0 0
VCODE3 TEST_CODE3 0 0
VCODE2 TEST_CODE2 0 0
VCODE1 TEST_CODE1 0 0
VCODE0 TEST_CODE0 0 0

* Loosen reltol for this long run and use KLU, which halves its CPU time.
* The net current of every range moved by less than 0.01 LSB against reltol=1e-4
* at each corner, and by 1e-5 LSB between maximum steps of 0.2 and 0.5 us.
.option reltol=1e-3 klu

.control
set num_threads=1
save i(VLOAD) v(READY)
tran 10n 1770u 0 0.5u
wrdata balance_chain.dat i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

* Skomon loads, full sequences into the Randles cell, 10 kOhm, a short and an open

.include benches/chip_bench.spice

* Electrode loads, switched in power-down
* The electrode is off chip, so its elements are plain R and C. Each branch
* has a bench switch of 0.1 Ohm, and with every switch open EL is unconnected.
.model loadswitch sw vt=0.5 vh=0.2 ron=0.1 roff=1e12
VLOAD EL ELM 0

* Randles cell: 1 mm2 with 15 uF/cm2 of double layer
SRANDLES ELM RS1 RANDLES 0 loadswitch
RSERIES RS1 RS2 1k
CDOUBLE RS2 CE 150n
RFARADAIC RS2 CE 100k

* Resistor
SRESISTOR ELM RL1 RESISTOR 0 loadswitch
RLOAD RL1 CE 10k

* Short
SSHORT ELM CE SHORT 0 loadswitch

* Load order: Randles cell, resistor, short, open, resistor again
VRANDLES RANDLES 0 pwl(0 1 240u 1 241u 0)
VRESISTOR RESISTOR 0 pwl(0 0 240u 0 241u 1 490u 1 491u 0 990u 0 991u 1)
VSHORT SHORT 0 pwl(0 0 490u 0 491u 1 740u 1 741u 0)

* One sequence a load, each released 250 us after the last
VPDS PDS 0 pwl(
+ 0 {vddl} 20u {vddl} 20.005u 0 230u 0 230.005u {vddl} 270u {vddl} 270.005u 0
+ 480u 0 480.005u {vddl} 520u {vddl} 520.005u 0 730u 0 730.005u {vddl}
+ 770u {vddl} 770.005u 0 980u 0 980.005u {vddl} 1020u {vddl} 1020.005u 0
+ 1230u 0 1230.005u {vddl})
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Ranges 7, 1, 7, 7, 1, stepped in power-down
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VRANGE21S RANGE21S 0 pwl(
+ 0 {vddl} 245u {vddl} 245.005u 0 495u 0 495.005u {vddl} 995u {vddl} 995.005u 0)
RRANGE1 RANGE21S RANGE1 1k
RRANGE2 RANGE21S RANGE2 1k

* Sequencer running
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
.include benches/loads_breakpoints.spice

.control
set num_threads=1
set xtrtol=10
save v(OUT) i(VLOAD) v(READY)
tran 10n 1270u 0 0.5u
wrdata loads.dat v(OUT) i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

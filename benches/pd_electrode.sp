* Skomon electrode pins in power-down while a stimulator drives the electrode

.include benches/chip_bench.spice

* Supply values for the electrode levels below
.csparam vdd_level={vdd}

* Electrode driven by the stimulator through 100 Ohm
VELS ELS 0 0
REL ELS ELD 100
VEL ELD EL 0

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Host pins: power-down throughout, range 7, test code 31
VPD PD 0 {vddl}
VRANGE RANGES 0 {vddl}
RRANGE0 RANGES RANGE0 1k
RRANGE1 RANGES RANGE1 1k
RRANGE2 RANGES RANGE2 1k
VTESTS TESTS 0 {vddl}
RTEST_EN TESTS TEST_EN 1k
RTEST4 TESTS TEST_CODE4 1k
RTEST3 TESTS TEST_CODE3 1k
RTEST2 TESTS TEST_CODE2 1k
RTEST1 TESTS TEST_CODE1 1k
RTEST0 TESTS TEST_CODE0 1k

.control
set num_threads=1

* step the electrode through its levels
* Each level holds for 20 us after a 1 us ramp: 0.3 V below VSS, VSS, CE, VDDA and
* 0.3 V above VDDA.
let top = vdd_level
let above = vdd_level + 0.3
alter @VELS[pwl] = [ 0 -0.3 20u -0.3 21u 0 40u 0 41u 1.5 60u 1.5 61u $&top 80u $&top 81u $&above 100u $&above ]

save i(VEL) i(VCES) v(EL)
tran 10n 100u 0 0.5u

* check that the run reached its end
let stop_time = time[length(time) - 1]
if stop_time < 99.9u
  echo "error: the transient stopped at $&stop_time"
  quit 1
end

* average each level after it settles
meas tran el_below avg i(VEL) from=10u to=20u
meas tran el_vss avg i(VEL) from=30u to=40u
meas tran el_ce avg i(VEL) from=50u to=60u
meas tran el_vdda avg i(VEL) from=70u to=80u
meas tran el_above avg i(VEL) from=90u to=100u
meas tran ce_below avg i(VCES) from=10u to=20u
meas tran ce_vss avg i(VCES) from=30u to=40u
meas tran ce_ce avg i(VCES) from=50u to=60u
meas tran ce_vdda avg i(VCES) from=70u to=80u
meas tran ce_above avg i(VCES) from=90u to=100u

* print each current in nA, positive into the pin
let el_below_na = el_below * 1e9
let el_vss_na = el_vss * 1e9
let el_ce_na = el_ce * 1e9
let el_vdda_na = el_vdda * 1e9
let el_above_na = el_above * 1e9
let ce_below_na = -ce_below * 1e9
let ce_vss_na = -ce_vss * 1e9
let ce_ce_na = -ce_ce * 1e9
let ce_vdda_na = -ce_vdda * 1e9
let ce_above_na = -ce_above * 1e9
echo "el_below_na = $&el_below_na"
echo "el_vss_na = $&el_vss_na"
echo "el_ce_na = $&el_ce_na"
echo "el_vdda_na = $&el_vdda_na"
echo "el_above_na = $&el_above_na"
echo "ce_below_na = $&ce_below_na"
echo "ce_vss_na = $&ce_vss_na"
echo "ce_ce_na = $&ce_ce_na"
echo "ce_vdda_na = $&ce_vdda_na"
echo "ce_above_na = $&ce_above_na"

* worst pin current with EL between VSS and VDDA
let el_worst = max(max(abs(el_vss_na), abs(el_ce_na)), abs(el_vdda_na))
let ce_worst = max(max(abs(ce_vss_na), abs(ce_ce_na)), abs(ce_vdda_na))
echo "el_na = $&el_worst"
echo "ce_na = $&ce_worst"

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

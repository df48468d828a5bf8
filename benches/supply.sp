* Skomon supply current, power-down then range 1 at codes 31 and 1

.include benches/chip_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* Power-down released at 30 us
VPDS PDS 0 pwl(0 {vddl} 30u {vddl} 30.005u 0)
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, test code 31 until 90 us, then 1
VRANGE2 RANGE2 0 0
VRANGE1 RANGE1 0 0
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VTESTS TESTS 0 {vddl}
RTEST_EN TESTS TEST_EN 1k
RTEST0 TESTS TEST_CODE0 1k
VUPPERS UPPERS 0 pwl(0 {vddl} 90u {vddl} 90.005u 0)
RTEST4 UPPERS TEST_CODE4 1k
RTEST3 UPPERS TEST_CODE3 1k
RTEST2 UPPERS TEST_CODE2 1k
RTEST1 UPPERS TEST_CODE1 1k

* Step bounds, as in the loads bench
.include benches/supply_breakpoints.spice

.control
set num_threads=1
set xtrtol=10
save i(VVDDA) i(VREFS) i(VLOAD)
tran 10n 150u 0 0.2u

* refuse a transient that stopped before its end
let finish = time[length(time) - 1]
let complete = finish > 149.999u

* Power-down current, from the transient
meas tran pd_vdda avg i(VVDDA) from=20u to=30u
meas tran pd_vref avg i(VREFS) from=20u to=30u
let powerdown = (abs(pd_vdda) + abs(pd_vref)) * 1e9

* Active current less the 31 source units
meas tran act_vdda avg i(VVDDA) from=70u to=89u
meas tran act_vref avg i(VREFS) from=70u to=89u
meas tran load_top avg i(VLOAD) from=70u to=89u
meas tran load_bottom avg i(VLOAD) from=130u to=149u
let lsb = (load_top - load_bottom) / 30
let active = (abs(act_vdda) + abs(act_vref) - 31 * lsb) * 1e6
if complete
  echo "powerdown_na = $&powerdown"
  echo "active_ua = $&active"
  let lsb_ua = lsb * 1e6
  let vref_pd_na = pd_vref * 1e9
  echo "lsb_ua = $&lsb_ua"
  echo "vref_pd_na = $&vref_pd_na"
else
  echo "error: the transient stopped at $&finish s, before its end"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

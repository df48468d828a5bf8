* Skomon supply current and wake-up after power-up, test code 31 on range 1 into
* 10 kOhm
*
* Both supplies, VREF and CE rise from 0 in 1 us, with PD rising with VDDD. PD is
* held for the datasheet's 150 us and released at 151 us. The power-down current
* is read over the last 10 us of the hold, and the active current and the top
* load current 40 to 59 us after the release. OUT's wake-up is judged against
* OUT 110 to 120 us after the release. The code steps to 1 at 120 us after the
* release, and the bottom load current is read 40 to 59 us after that.

.include benches/chip_bench.spice

.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* PD rises with VDDD and is released at 151 us
VPDS PDS 0 pwl(0 0 1u {vddl} 151u {vddl} 151.005u 0)
RPD PDS PD 1k

* Clock, 160 kHz on the fixture's grid, one rising edge before the release and
* two after it
* With TEST_EN high the sequencer drives TEST_CODE and the pins' range without a
* clock, and in power-down PD holds it in reset, so no other edge would move a
* line, and each edge costs some 16 steps. A clock-loss watchdog in the circuit
* would need the clock to run on.
VCLKW CLKW 0 pulse(0 {vddl} 146.875u 5n 5n 3.12u 6.25u 3)
RCLKW CLKW CLK 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, test code 31, then 1 from 271 us; every pin rises with VDDD
VRANGE2 RANGE2 0 0
VRANGE1 RANGE1 0 0
VRANGE0S RANGE0S 0 pwl(0 0 1u {vddl})
RRANGE0 RANGE0S RANGE0 1k
VTESTS TESTS 0 pwl(0 0 1u {vddl})
RTEST_EN TESTS TEST_EN 1k
RTEST0 TESTS TEST_CODE0 1k
VUPPERS UPPERS 0 pwl(0 0 1u {vddl} 271u {vddl} 271.005u 0)
RTEST4 UPPERS TEST_CODE4 1k
RTEST3 UPPERS TEST_CODE3 1k
RTEST2 UPPERS TEST_CODE2 1k
RTEST1 UPPERS TEST_CODE1 1k

.control
set num_threads=1
* ngspice cuts trtol to 1 for the sequencer's XSPICE devices; xtrtol sets it to 10.
set xtrtol=10

* ramp the supplies, VREF and CE from 0 in 1 us
let analog = vdd_level
let logic = vddl_level
alter @VVDDA[pwl] = [ 0 0 1u $&analog ]
alter @VVDDD[pwl] = [ 0 0 1u $&logic ]
alter @VREFS[pwl] = [ 0 0 1u 1.26 ]
alter @VCES[pwl] = [ 0 0 1u 1.5 ]

* take the fixture's clock off CLK
alter @VCLKS[pulse] = [ 0 0 1 5n 5n 3.12u 6.25u ]
alter RCLK = 1e12

save v(OUT) v(PD) i(VVDDA) i(VREFS) i(VLOAD)
tran 10n 331u 0 3u
wrdata supply.dat v(OUT) v(PD)

* refuse a transient that stopped before its end
let finish = time[length(time) - 1]
let complete = finish > 330.999u

* Power-down current over the last 10 us of the hold
meas tran pd_vdda avg i(VVDDA) from=141u to=151u
meas tran pd_vref avg i(VREFS) from=141u to=151u
let powerdown = (abs(pd_vdda) + abs(pd_vref)) * 1e9

* Active current less the 31 source units
meas tran act_vdda avg i(VVDDA) from=191u to=210u
meas tran act_vref avg i(VREFS) from=191u to=210u
meas tran load_top avg i(VLOAD) from=191u to=210u
meas tran load_bottom avg i(VLOAD) from=311u to=330u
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

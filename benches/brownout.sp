* Skomon with a sagging logic supply, test code 31 on ranges 1 and 7

.include benches/chip_bench.spice

* Use KLU, as the failsafe bench does for the shifters flipping on a moving VDDD.
.option klu

* Supply values for the ramps below
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* Host pins
* Four measurements, released at 10, 130, 240 and 300 us, each ended by PD.
VPDS PDS 0 pwl(0 {vddl} 10u {vddl} 10.005u 0 110u 0 110.005u {vddl} 130u {vddl} 130.005u 0
+ 230u 0 230.005u {vddl} 240u {vddl} 240.005u 0 290u 0 290.005u {vddl} 300u {vddl} 300.005u 0)
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, then range 7 from 115 us, test code 31
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VUPPERS UPPERS 0 pwl(0 0 115u 0 115.005u {vddl})
RRANGE1 UPPERS RANGE1 1k
RRANGE2 UPPERS RANGE2 1k
VTESTS TESTS 0 {vddl}
RTEST_EN TESTS TEST_EN 1k
RTEST4 TESTS TEST_CODE4 1k
RTEST3 TESTS TEST_CODE3 1k
RTEST2 TESTS TEST_CODE2 1k
RTEST1 TESTS TEST_CODE1 1k
RTEST0 TESTS TEST_CODE0 1k

.control
set num_threads=1

* step the logic supply
* In each of the first two measurements VDDD steps to 1.08, 0.75 and 0.3 V and
* returns, each step in 5 us. The third one dips straight from vddl to 0.3 V at
* 250 us and back at 265 us. The last one runs with VDDD good throughout.
let logic = vddl_level
alter @VVDDD[pwl] = [ 0 $&logic 20u $&logic 25u 1.08 35u 1.08 40u 0.75 60u 0.75 65u 0.3 85u 0.3 90u $&logic 140u $&logic 145u 1.08 155u 1.08 160u 0.75 180u 0.75 185u 0.3 205u 0.3 210u $&logic 250u $&logic 255u 0.3 265u 0.3 270u $&logic ]

save i(VVDDA) i(VREFS) i(VLOAD) v(VDDD) v(ABORT) v(xchip.xtop.pd)
tran 10n 310u 0 0.5u

* check that the run reached its end
let stop_time = time[length(time) - 1]
if stop_time < 309.9u
  echo "error: the transient stopped at $&stop_time"
  quit 1
end

* measure the good states
let good1 = 1
let hold1 = 1
let good7 = 1
let hold7 = 1
let again7 = 1
let final7 = 1
meas tran good1 avg i(VLOAD) from=15u to=20u
meas tran hold1 avg i(VLOAD) from=30u to=35u
meas tran good7 avg i(VLOAD) from=135u to=140u
meas tran hold7 avg i(VLOAD) from=150u to=155u
meas tran again7 avg i(VLOAD) from=245u to=250u
meas tran final7 avg i(VLOAD) from=305u to=310u

* measure the tripped states at 0.75 and 0.3 V
let el_mid1 = 1
let el_low1 = 1
let el_mid7 = 1
let el_low7 = 1
meas tran el_mid1 avg i(VLOAD) from=50u to=60u
meas tran el_low1 avg i(VLOAD) from=75u to=85u
meas tran el_mid7 avg i(VLOAD) from=170u to=180u
meas tran el_low7 avg i(VLOAD) from=195u to=205u
let vdda_mid1 = 1
let vref_mid1 = 1
let vdda_low1 = 1
let vref_low1 = 1
let vdda_mid7 = 1
let vref_mid7 = 1
let vdda_low7 = 1
let vref_low7 = 1
meas tran vdda_mid1 avg i(VVDDA) from=50u to=60u
meas tran vref_mid1 avg i(VREFS) from=50u to=60u
meas tran vdda_low1 avg i(VVDDA) from=75u to=85u
meas tran vref_low1 avg i(VREFS) from=75u to=85u
meas tran vdda_mid7 avg i(VVDDA) from=170u to=180u
meas tran vref_mid7 avg i(VREFS) from=170u to=180u
meas tran vdda_low7 avg i(VVDDA) from=195u to=205u
meas tran vref_low7 avg i(VREFS) from=195u to=205u

* measure the states after each return of VDDD, with the host's PD still low
let el_back1 = 1
let el_back7 = 1
let el_dip = 1
meas tran el_back1 avg i(VLOAD) from=100u to=110u
meas tran el_back7 avg i(VLOAD) from=220u to=230u
meas tran el_dip avg i(VLOAD) from=280u to=290u
let abort_back1 = -1
let abort_back7 = -1
let abort_dip = -1
let abort_final = -1
let pd_back1 = -1
let pd_back7 = -1
let pd_dip = -1
meas tran abort_back1 find v(ABORT) at=109u
meas tran abort_back7 find v(ABORT) at=229u
meas tran abort_dip find v(ABORT) at=289u
meas tran abort_final find v(ABORT) at=309u
meas tran pd_back1 find v(xchip.xtop.pd) at=109u
meas tran pd_back7 find v(xchip.xtop.pd) at=229u
meas tran pd_dip find v(xchip.xtop.pd) at=289u

* refuse any figure that was not measured
let currents = vector(21)
let currents[0] = good1
let currents[1] = hold1
let currents[2] = good7
let currents[3] = hold7
let currents[4] = again7
let currents[5] = final7
let currents[6] = el_mid1
let currents[7] = el_low1
let currents[8] = el_mid7
let currents[9] = el_low7
let currents[10] = vdda_mid1
let currents[11] = vref_mid1
let currents[12] = vdda_low1
let currents[13] = vref_low1
let currents[14] = vdda_mid7
let currents[15] = vref_mid7
let currents[16] = vdda_low7
let currents[17] = vref_low7
let currents[18] = el_back1
let currents[19] = el_back7
let currents[20] = el_dip
let levels = vector(8)
let levels[0] = abort_back1
let levels[1] = abort_back7
let levels[2] = abort_dip
let levels[3] = abort_final
let levels[4] = pd_back1
let levels[5] = pd_back7
let levels[6] = pd_dip
let levels[7] = 0
if vecmax(abs(currents)) > 0.99 or vecmin(levels) < 0
  echo "error: a measurement failed"
  quit 1
end

* report the good states
let good1_ua = good1 * 1e6
let good7_ua = good7 * 1e6
let hold_error_pct = max(abs(hold1 / good1 - 1), abs(hold7 / good7 - 1)) * 100
echo "good1_ua = $&good1_ua"
echo "good7_ua = $&good7_ua"
echo "hold_error_pct = $&hold_error_pct"

* report the tripped states
let el_na = max(max(abs(el_mid1), abs(el_low1)), max(abs(el_mid7), abs(el_low7))) * 1e9
let mid1_ua = abs(vdda_mid1) + abs(vref_mid1)
let low1_ua = abs(vdda_low1) + abs(vref_low1)
let mid7_ua = abs(vdda_mid7) + abs(vref_mid7)
let low7_ua = abs(vdda_low7) + abs(vref_low7)
let supply_ua = max(max(mid1_ua, low1_ua), max(mid7_ua, low7_ua)) * 1e6
echo "el_na = $&el_na"
echo "supply_ua = $&supply_ua"

* report the states after the dips
let dip_na = max(max(abs(el_back1), abs(el_back7)), abs(el_dip)) * 1e9
let abort_held = min(min(abort_back1, abort_back7), abort_dip) / logic
let pd_held = min(min(pd_back1, pd_back7), pd_dip) / vdd_level
let held = min(abort_held, pd_held)
echo "dip_na = $&dip_na"
echo "abort_held = $&abort_held"
echo "pd_held = $&pd_held"
echo "held_ratio = $&held"

* report the restarts after PD, once ABORT has fallen
let restart_ratio = min(again7, final7) / good7
if abort_final < 0.1 * logic
  echo "restart_ratio = $&restart_ratio"
else
  echo "error: ABORT stayed high after the host's PD"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

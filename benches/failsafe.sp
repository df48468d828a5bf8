* Skomon without its logic supply, VDDA powered first and VDDD lost while active

.include benches/chip_bench.spice

* Use KLU, because the default solver stopped at ss, -10 C and VDDA = 3.6 V
* when the 31 thermometer shifters flipped together on the rising VDDD.
* Integrate with trap rather than the header's gear. It needs fewer iterations
* here, moves no figure by more than 0.5% and ran through at every corner with
* the clock moved, see the design notes.
.option klu method=trap

* Supply values for the ramps below
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* Host pins
* PD follows VDDD up at 50 us and is released at 70 us, raised again with
* VDDD at 120 us and released at 140 us. It stays low while VDDD is removed.
VPDS PDS 0 pwl(0 0 50u 0 55u {vddl} 70u {vddl} 70.005u 0 120u 0 125u {vddl} 140u {vddl} 140.005u 0)
RPD PDS PD 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, then range 7 from 120 us, test code 31
VRANGE0S RANGE0S 0 {vddl}
RRANGE0 RANGE0S RANGE0 1k
VUPPERS UPPERS 0 pwl(0 0 120u 0 120.005u {vddl})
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

* ramp the supplies
* VDDA, VREF and CE rise together in 10 us while VDDD stays at 0. VDDD rises in
* 5 us at 50 us and 120 us and falls in 5 us at 80 us and 150 us. The sequencer's
* bridges keep driving at vddl without VDDD, but only the kit buffers, which run
* from VDDD, reach the shifters, and their outputs fall with VDDD.
let analog = vdd_level
let logic = vddl_level
alter @VVDDA[pwl] = [ 0 0 10u $&analog ]
alter @VREFS[pwl] = [ 0 0 10u 1.26 ]
alter @VCES[pwl] = [ 0 0 10u 1.5 ]
alter @VVDDD[pwl] = [ 0 0 50u 0 55u $&logic 80u $&logic 85u 0 120u 0 125u $&logic 150u $&logic 155u 0 ]

save i(VVDDA) i(VREFS) i(VLOAD) v(VDDD) v(xchip.xtop.pd) v(xchip.xtop.pdb)
tran 10n 190u 0 0.5u

* check that the run reached its end
let stop_time = time[length(time) - 1]
if stop_time < 189.9u
  echo "error: the transient stopped at $&stop_time"
  quit 1
end

* measure each state without VDDD after it settles
meas tran el_first avg i(VLOAD) from=40u to=50u
meas tran vdda_first avg i(VVDDA) from=40u to=50u
meas tran vref_first avg i(VREFS) from=40u to=50u
meas tran el_lost1 avg i(VLOAD) from=110u to=120u
meas tran vdda_lost1 avg i(VVDDA) from=110u to=120u
meas tran vref_lost1 avg i(VREFS) from=110u to=120u
meas tran el_lost7 avg i(VLOAD) from=180u to=190u
meas tran vdda_lost7 avg i(VVDDA) from=180u to=190u
meas tran vref_lost7 avg i(VREFS) from=180u to=190u

* measure the restarts with VDDD back
meas tran el_run1 avg i(VLOAD) from=75u to=80u
meas tran el_run7 avg i(VLOAD) from=145u to=150u

* take the charge and peak current of the VDDA power-up
meas tran q_first integ i(VLOAD) from=0 to=50u
meas tran high_first max i(VLOAD) from=0 to=50u
meas tran low_first min i(VLOAD) from=0 to=50u

* time PD from the start of each VDDD fall
let pd_half = analog / 2
meas tran pd_lost1 when v(xchip.xtop.pd)=$&pd_half rise=1 from=80u
meas tran pd_lost7 when v(xchip.xtop.pd)=$&pd_half rise=1 from=150u

* print the figures
let el_na = max(max(abs(el_first), abs(el_lost1)), abs(el_lost7)) * 1e9
let first_na = abs(vdda_first) + abs(vref_first)
let lost1_na = abs(vdda_lost1) + abs(vref_lost1)
let lost7_na = abs(vdda_lost7) + abs(vref_lost7)
let vdda_na = max(max(first_na, lost1_na), lost7_na) * 1e9
let restart_ua = el_run1 * 1e6
let restart_ratio = el_run7 / el_run1
let pd_us = max(pd_lost1 - 80u, pd_lost7 - 150u) * 1e6
let powerup_pc = q_first * 1e12
let powerup_peak_ua = max(abs(high_first), abs(low_first)) * 1e6
echo "restart_ua = $&restart_ua"
echo "restart_ratio = $&restart_ratio"
echo "pd_us = $&pd_us"
echo "powerup_pc = $&powerup_pc"
echo "powerup_peak_ua = $&powerup_peak_ua"

* print the currents only after a good restart
* READY stays low in a test-code measurement, so the restart is judged by the
* electrode current of code 31 on ranges 1 and 7.
let restarted = 1
if restart_ua < 4 or restart_ua > 12 or restart_ratio < 6.5 or restart_ratio > 7.5
  let restarted = 0
end
if restarted > 0
  echo "el_na = $&el_na"
  echo "vdda_na = $&vdda_na"
else
  echo "error: the macro did not restart after VDDD returned"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

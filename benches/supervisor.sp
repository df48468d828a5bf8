Supervisor trip, release, decision time and current

* feed the supplies
VDDA vdda 0 {vdd}
VSUP vsup 0 {vdd}
VREFS vrefs 0 1.26
RVREF vrefs vref 100

* ramp the logic supply
* Falls from vddl to 0.85 V in 200 us and returns in 200 us, then sits at 0.88 V
* under the trip level of every corner for a release in brown-out.
.param low_level=0.85
.param start_level=0.88
VDDD vddd 0 pwl(0 {vddl} 40u {vddl} 240u {low_level} 440u {vddl} 460u {vddl} 465u {start_level} 500u {start_level})

* drive PD from a kit cell through 1 kOhm
* Released at 10 us, raised at 450 us and released at 480 us
VPDS pds 0 pwl(0 {vddl} 10u {vddl} 10.005u 0 450u 0 450.005u {vddl} 480u {vddl} 480.005u 0)
RPDS pds pdin 1k
XDRV pdl pdin vddd 0 sg13g2_buf_1

* place the fail-safe and ordinary PD shifters
XLSPD vdda vddd 0 pdl pdf pdfb level_shifter_pd
XLSPH vdda vddd 0 pdl pdh pdhb level_shifter

* place the supervisor on its own supply
XSUP vsup vddd 0 vref pdf pdh pdhb 0 pd pdb abort supervisor

* load the power-down line and ABORT
XCPD pd 0 cap_cmim w=14u l=14u
XCPDB pdb 0 cap_cmim w=14u l=14u
XCAB abort 0 cap_cmim w=8u l=8u
XHOST hostin abort vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(vddd) v(pdl) v(pd) v(abort) v(xsup.trip) v(xsup.q) i(VSUP) i(VREFS)
tran 10n 500u 0 0.2u

* refuse a transient that stopped before its end
let finish = time[length(time) - 1]
let complete = finish > 499.999u

* set thresholds from the supplies
let analog_half = v(vdda)[0] / 2
let analog_high = 0.9 * v(vdda)[0]

* find the trip and the release on the comparator's own output
let trip_v = -1
let release_v = -1
meas tran trip_v find v(vddd) when v(xsup.trip)=$&analog_half rise=1 from=40u to=240u
meas tran release_v find v(vddd) when v(xsup.trip)=$&analog_half fall=1 from=240u to=440u

* time the latch from the release with VDDD low
let set_at = -1
let pd_end = -1
meas tran set_at when v(xsup.q)=$&analog_half rise=1 from=480u
meas tran pd_end find v(pd) at=499u

* time ABORT after the latch is set at 480 us and cleared at 450 us
let logic_half = v(vddd)[0] / 2
let start_half = 0.44
let abort_up = -1
let abort_clear = -1
meas tran abort_up when v(abort)=$&start_half rise=1 from=480u
meas tran abort_clear trig v(pdl) val=$&logic_half rise=1 from=449u targ v(abort) val=$&logic_half fall=1 from=449u

* take the supervisor's own current, untripped, tripped and in power-down
let good_vdda = 1
let good_vref = 1
let low_vdda = 1
let low_vref = 1
let off_vdda = 1
let off_vref = 1
meas tran good_vdda avg i(VSUP) from=20u to=30u
meas tran good_vref avg i(VREFS) from=20u to=30u
meas tran low_vdda avg i(VSUP) from=236u to=240u
meas tran low_vref avg i(VREFS) from=236u to=240u
meas tran off_vdda avg i(VSUP) from=5u to=10u
meas tran off_vref avg i(VREFS) from=5u to=10u

* print only figures that were measured
if complete and trip_v > 0 and release_v > 0
  let hysteresis_mv = (release_v - trip_v) * 1e3
  echo "trip_v = $&trip_v"
  echo "release_v = $&release_v"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "error: the comparator did not trip and release on the VDDD ramp"
end
if complete and set_at > 480u and pd_end > analog_high
  let decision_us = (set_at - 480u) * 1e6
  echo "decision_us = $&decision_us"
else
  echo "error: the latch was not set after a release with VDDD low"
end
if complete and abort_up > 480u and abort_clear > 0
  let abort_set_us = (abort_up - 480u) * 1e6
  let abort_clear_ns = abort_clear * 1e9
  echo "abort_set_us = $&abort_set_us"
  echo "abort_clear_ns = $&abort_clear_ns"
else
  echo "error: ABORT did not follow the latch"
end
if complete and good_vdda < 1 and low_vdda < 1 and off_vdda < 1
  let good_ua = (abs(good_vdda) + abs(good_vref)) * 1e6
  let low_ua = (abs(low_vdda) + abs(low_vref)) * 1e6
  let active_ua = max(good_ua, low_ua)
  let powerdown_na = (abs(off_vdda) + abs(off_vref)) * 1e9
  echo "active_ua = $&active_ua"
  echo "tripped_ua = $&low_ua"
  echo "powerdown_na = $&powerdown_na"
else
  echo "error: the supply current was not measured"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

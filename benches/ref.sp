ZTC reference drift, start-up and power-down current

* feed the supplies
VDDA vdda 0 {vdd}
VDDLS vddls 0 {vdd}
VDDD vddd 0 {vddl}

* drive VREF through its source resistance
VREFIN vrefsrc 0 1.26
RREFIN vrefsrc vref 100

* drive PD through a kit cell and a level shifter
VPD pdsrc 0 pulse({vddl} 0 2u 2n 2n 20u 40u)
RPD pdsrc pddrv 1k
XPDDRV pdl pddrv vddd 0 sg13g2_buf_1
XLSPD vddls vddd 0 pdl pd pdb level_shifter

XDUT vdda 0 vref pd pdb iref ibamp ibbuf ztc_ref

* load the outputs with receiving diodes
* Note that IREF is measured by a 0 V source in the diode's source lead.
XLREF iref iref irefsrc 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VIREF irefsrc 0 0
XLAMP ibamp ibamp 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBUF ibbuf ibbuf 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
option noinit
save i(VIREF) i(VDDA) i(VREFIN) v(pd) v(iref)

* run power-down and start-up at the corner temperature
tran 2n 5u 0 5n
let pd_vdda = 1
let pd_vref = 1
meas tran pd_vdda avg i(VDDA) from=1.5u to=1.95u
meas tran pd_vref avg i(VREFIN) from=1.5u to=1.95u
if pd_vdda < 1 and pd_vref < 1
  let pd_na = (abs(pd_vdda) + abs(pd_vref)) * 1e9
  echo "pd_na = $&pd_na"
else
  echo "error: power-down current was not measured"
end

let iref_final = 0
meas tran iref_final avg i(VIREF) from=4.5u to=5u

* find the PD edge and the last sample outside 1% of the final IREF
let half_supply = v(pd)[0] / 2
let pd_high = v(pd) gt half_supply
let pd_fall = vecmax(pd_high * time)
let outside = abs(i(VIREF) - iref_final) gt 0.01 * iref_final
let after_edge = time gt pd_fall
let last_outside = vecmax(outside * after_edge * time)
if iref_final > 1e-6 and pd_fall > 1u and pd_fall < 3u and last_outside > pd_fall
  let startup_us = (last_outside - pd_fall) * 1e6
  echo "startup_us = $&startup_us"
else
  echo "error: start-up was not measured"
end

* repeat the run at each temperature and keep the settled IREF
set temperatures = ( -10 10 27 45 65 85 )
set currents = ( )
set gates = ( )
foreach temperature $temperatures
  option temp=$temperature
  tran 2n 5u
  let iref_now = -1
  let gate_now = -1
  meas tran iref_now avg i(VIREF) from=4.5u to=5u
  meas tran gate_now avg v(iref) from=4.5u to=5u
  set currents = ( $currents $&iref_now )
  set gates = ( $gates $&gate_now )
end

* check that the temperature really moved the load diode
let gate_list = vector(6)
let current_list = vector(6)
let index = 0
foreach value $gates
  let gate_list[index] = $value
  let index = index + 1
end
let index = 0
foreach value $currents
  let current_list[index] = $value
  let index = index + 1
end
echo "IREF per temperature (A): $currents"
echo "IREF load gate per temperature (V): $gates"
let gate_span = gate_list[0] - gate_list[5]
if gate_span > 0.02 and vecmin(current_list) > 1e-6
  let iref_drift_pct = (vecmax(current_list) - vecmin(current_list)) / current_list[2] * 100
  let iref_27c_ua = current_list[2] * 1e6
  echo "iref_drift_pct = $&iref_drift_pct"
  echo "iref_27c_ua = $&iref_27c_ua"
else
  echo "error: temperature sweep did not take effect"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

Level shifter delay and static current

* feed the supplies
VDDA vdda 0 {vdd}
VDDAPD vddapd 0 {vdd}
VDDAF vddaf 0 {vdd}
VLOAD vload 0 {vdd}
VDDD vddd 0 {vddl}

* drive the input from a kit cell
VPULSE src 0 pulse(0 {vddl} 200n 2n 2n 400n 800n)
RSRC src drv 1k
XDRV in drv vddd 0 sg13g2_buf_1
XDRVPD inpd drv vddd 0 sg13g2_buf_1

* place both shifters, each on its own analog supply
XDUT vdda vddd 0 in out outb level_shifter
XDUTPD vddapd vddd 0 inpd pdout pdoutb level_shifter_pd

* load each output with 50 fF and a gate
XCOUT out 0 cap_cmim w=5.7u l=5.7u
XCOUTB outb 0 cap_cmim w=5.7u l=5.7u
XPOUT gout out vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOUT gout out 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOUTB goutb outb vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOUTB goutb outb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPD pdout 0 cap_cmim w=5.7u l=5.7u
XCPDB pdoutb 0 cap_cmim w=5.7u l=5.7u
XPPD gpd pdout vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPD gpd pdout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPDB gpdb pdoutb vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPDB gpdb pdoutb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ramp a separate logic supply under a PD shifter whose input asks for active
* VDDD falls from 1 to 11 us and returns from 13 to 23 us, slowly against the pull-up's edge.
VRAMP vdddr 0 pwl(0 {vddl} 1u {vddl} 11u 0 13u 0 23u {vddl})
RLOW low 0 1k
XDRVR inr low vdddr 0 sg13g2_buf_1
XFAIL vddaf vdddr 0 inr fsout fsoutb level_shifter_pd
XCFS fsout 0 cap_cmim w=5.7u l=5.7u
XCFSB fsoutb 0 cap_cmim w=5.7u l=5.7u

.control
set num_threads=1
save v(in) v(inpd) v(out) v(outb) v(pdout) v(pdoutb) i(VDDA) i(VDDAPD) v(vdda) v(vddd) v(vdddr) v(fsout) v(fsoutb)
tran 0.1n 1000n

* refuse a transient that stopped before its end
let finish = time[length(time) - 1]
let complete = finish > 999.999n

* set thresholds from the supplies
let logic_half = v(vddd)[0] / 2
let analog_half = v(vdda)[0] / 2

* measure each output edge
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
meas tran out_rise trig v(in) val=$&logic_half rise=1 targ v(out) val=$&analog_half rise=1
meas tran outb_fall trig v(in) val=$&logic_half rise=1 targ v(outb) val=$&analog_half fall=1
meas tran out_fall trig v(in) val=$&logic_half fall=1 targ v(out) val=$&analog_half fall=1
meas tran outb_rise trig v(in) val=$&logic_half fall=1 targ v(outb) val=$&analog_half rise=1
let pd_rise = -1
let pd_fall = -1
let pdb_rise = -1
let pdb_fall = -1
meas tran pd_rise trig v(inpd) val=$&logic_half rise=1 targ v(pdout) val=$&analog_half rise=1
meas tran pdb_fall trig v(inpd) val=$&logic_half rise=1 targ v(pdoutb) val=$&analog_half fall=1
meas tran pd_fall trig v(inpd) val=$&logic_half fall=1 targ v(pdout) val=$&analog_half fall=1
meas tran pdb_rise trig v(inpd) val=$&logic_half fall=1 targ v(pdoutb) val=$&analog_half rise=1

* take the static current late in each state
let static_low = 1
let static_high = 1
let pd_static_low = 1
let pd_static_high = 1
meas tran static_low avg i(VDDA) from=150n to=190n
meas tran static_high avg i(VDDA) from=550n to=590n
meas tran pd_static_low avg i(VDDAPD) from=150n to=190n
meas tran pd_static_high avg i(VDDAPD) from=550n to=590n

* print only figures that were measured
let delay_worst = max(max(out_rise, out_fall), max(outb_rise, outb_fall))
let delay_least = min(min(out_rise, out_fall), min(outb_rise, outb_fall))
let pd_worst = max(max(pd_rise, pd_fall), max(pdb_rise, pdb_fall))
let pd_least = min(min(pd_rise, pd_fall), min(pdb_rise, pdb_fall))
if complete and delay_least > 0 and pd_least > 0
  let delay_ns = max(delay_worst, pd_worst) * 1e9
  let pd_delay_ns = pd_worst * 1e9
  echo "delay_ns = $&delay_ns"
  echo "pd_delay_ns = $&pd_delay_ns"
else
  echo "error: an output edge was not found"
end
if complete and static_low < 1 and static_high < 1 and pd_static_low < 1 and pd_static_high < 1
  let static_na = max(abs(static_low), abs(static_high)) * 1e9
  let pd_active_na = abs(pd_static_low) * 1e9
  let pd_powerdown_na = abs(pd_static_high) * 1e9
  echo "static_na = $&static_na"
  echo "pd_active_na = $&pd_active_na"
  echo "pd_powerdown_na = $&pd_powerdown_na"
else
  echo "error: static current was not measured"
end

* ramp the logic supply
tran 1n 25u 0 20n
let finish = time[length(time) - 1]
let complete = finish > 24.99999u

* find the logic supply where PD is forced and where it is released
let analog_half = v(vdda)[0] / 2
let forced_v = -1
let released_v = -1
meas tran forced_v find v(vdddr) when v(fsout)=$&analog_half rise=1
meas tran released_v find v(vdddr) when v(fsout)=$&analog_half fall=1 from=11u
if complete and forced_v > 0 and released_v > 0
  echo "pd_forced_v = $&forced_v"
  echo "pd_released_v = $&released_v"
else
  echo "error: the PD shifter did not switch with its logic supply"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

Level shifter delay and static current

* feed the supplies
VDDA vdda 0 {vdd}
VLOAD vload 0 {vdd}
VDDD vddd 0 {vddl}

* drive the input from a kit cell
VPULSE src 0 pulse(0 {vddl} 200n 2n 2n 400n 800n)
RSRC src drv 1k
XDRV in drv vddd 0 sg13g2_buf_1

XDUT vdda vddd 0 in out outb level_shifter

* load each output with 50 fF and a gate
XCOUT out 0 cap_cmim w=5.7u l=5.7u
XCOUTB outb 0 cap_cmim w=5.7u l=5.7u
XPOUT gout out vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOUT gout out 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOUTB goutb outb vload vload sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOUTB goutb outb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(in) v(out) v(outb) i(VDDA) v(vdda) v(vddd)
tran 0.1n 1000n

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

* take the static current late in each state
let static_low = 1
let static_high = 1
meas tran static_low avg i(VDDA) from=150n to=190n
meas tran static_high avg i(VDDA) from=550n to=590n

* print only figures that were measured
let delay_worst = max(max(out_rise, out_fall), max(outb_rise, outb_fall))
let delay_least = min(min(out_rise, out_fall), min(outb_rise, outb_fall))
if delay_least > 0
  let delay_ns = delay_worst * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "error: an output edge was not found"
end
if static_low < 1 and static_high < 1
  let static_na = max(abs(static_low), abs(static_high)) * 1e9
  echo "static_na = $&static_na"
else
  echo "error: static current was not measured"
end
.endc

.end

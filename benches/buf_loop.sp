Output buffer loop gain and slew

* supplies
VDD VDDA 0 {vdd}
VREFS VREFS 0 1.26
RREF VREFS VREF 100

* power-down released
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k

* bias
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XMIREF IREF IREF 0 0 sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMIBAMP IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* Drive the input like the amplifier output: 1.56 V at rest, a falling step
* to 0.8 V at 1 us and a rising step to 1.8 V at 3 us, with 2 ns edges.
VINS INS 0 PWL(0 1.56 1u 1.56 1.002u 0.8 3u 0.8 3.002u 1.8)
RIN INS IN 1k
CWIN IN 0 50f

* Close the unity-gain loop through Tian's probe, which is a short in DC
* and transient.
XCORE VDDA 0 IN FB IBBUF PD PDB OUT buffer_core
VPROBE FB OUT DC 0 AC 1
IPROBE 0 FB DC 0 AC 0
XCL OUT 0 cap_cmim w=36.4u l=36.4u

* The whole cell with its own bias, which the split copy must match
XREFC VDDA 0 VREF PD PDB IREFC IBAMPC IBBUFC ztc_ref
XMIREFC IREFC IREFC 0 0 sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMIBAMPC IBAMPC IBAMPC 0 0 sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
RINC INS INC 1k
CWINC INC 0 50f
XBUFC VDDA 0 INC IBBUFC PD PDB OUTC buffer
XCLC OUTC 0 cap_cmim w=36.4u l=36.4u

.control
set num_threads=1

* compare the split copy with the whole cell
op
let split = v(out)
let whole = v(outc)
let mismatch = abs(split - whole)*1000
echo "OUT split $&split V, whole cell $&whole V"

* run the voltage injection, then the current injection
ac dec 40 10 1g
let tv = -v(out)/v(fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe)/(1 - i(vprobe))

* combine both into the loop gain
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
let freq = real(frequency)
let dcgain = tdb[0]
echo "loop gain at 10 Hz: $&dcgain dB"

* find the first unity crossing, interpolated in log frequency
let n = length(tdb)
let k = 0
let ugf = -1
let ph = 0
while k < n - 1
  if tdb[k] >= 0 & tdb[k+1] < 0
    let frac = tdb[k]/(tdb[k] - tdb[k+1])
    let ugf = freq[k]*(freq[k+1]/freq[k])^frac/1e6
    let ph = tph[k] + frac*(tph[k+1] - tph[k])
    let k = n
  end
  let k = k + 1
end

* print only a crossing that was found
if ugf > 0 & op1.mismatch < 1
  let pm = 180 + ph
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
else
  echo "no loop crossover found, or the split copy differs from the cell"
end

* time the output between 20% and 80% of each step
tran 1n 5u 0 5n

* refuse a transient that stopped before its end
let finish = time[length(time) - 1]
let complete = finish > 4.99999u
let y = v(out)
let t = time
let n = length(y)
let tf1 = 1
let tf2 = -1
let tr1 = 1
let tr2 = -1
let k = 0
while k < n - 1
  if tf1 > 0.5 & y[k] > 1.408 & y[k+1] <= 1.408
    let tf1 = t[k] + (1.408 - y[k])/(y[k+1] - y[k])*(t[k+1] - t[k])
  end
  if tf2 < 0 & y[k] > 0.952 & y[k+1] <= 0.952
    let tf2 = t[k] + (0.952 - y[k])/(y[k+1] - y[k])*(t[k+1] - t[k])
  end
  if tr1 > 0.5 & t[k] > 2u & y[k] < 1.0 & y[k+1] >= 1.0
    let tr1 = t[k] + (1.0 - y[k])/(y[k+1] - y[k])*(t[k+1] - t[k])
  end
  if tr2 < 0 & t[k] > 2u & y[k] < 1.6 & y[k+1] >= 1.6
    let tr2 = t[k] + (1.6 - y[k])/(y[k+1] - y[k])*(t[k+1] - t[k])
  end
  let k = k + 1
end
let tfall = tf2 - tf1
let trise = tr2 - tr1
if complete
  if tfall > 0 & trise > 0
    let sfall = 0.456/tfall/1e6
    let srise = 0.6/trise/1e6
    echo "falling slew $&sfall V/us, rising slew $&srise V/us"
    let slew = sfall
    if srise < sfall
      let slew = srise
    end
    echo "slew_v_per_us = $&slew"
  else
    echo "output steps not found"
  end
else
  echo "error: the transient stopped at $&finish s, before its end"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

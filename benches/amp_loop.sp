Difference amplifier loop gain

* supplies and inputs
VDD VDDA 0 {vdd}
VREFS VREFS 0 1.26
RREF VREFS VREF 100
VELS ELS 0 1.5
REL ELS EL 10k
VCES CES 0 1.5
RCE CES CE 100

* power-down released
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k

* bias
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XMIREF IREF IREF 0 0 sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* Split the amplifier at the op-amp output with Tian's probe: VPROBE injects a
* voltage in series, IPROBE a current into the network side.
XCORE VDDA 0 INP INN IBAMP PD PDB OPOUT diff_amp_core
VPROBE AOUT OPOUT DC 0 AC 1
IPROBE 0 AOUT DC 0 AC 0
XNET VDDA 0 VREF EL CE INP INN AOUT PD PDB diff_amp_network

* buffer and sampling cap as the load
CWAOUT AOUT 0 50f
XBUF VDDA 0 AOUT IBBUF PD PDB OUT buffer
XCL OUT 0 cap_cmim w=36.4u l=36.4u

* The same chain as whole cells, with its own bias. The split copy above
* must reproduce its operating point.
XREFC VDDA 0 VREF PD PDB IREFC IBAMPC IBBUFC ztc_ref
XMIREFC IREFC IREFC 0 0 sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
RELC ELS ELC 10k
RCEC CES CEC 100
XAMPC VDDA 0 VREF ELC CEC IBAMPC PD PDB AOUTC diff_amp
CWAOUTC AOUTC 0 50f
XBUFC VDDA 0 AOUTC IBBUFC PD PDB OUTC buffer
XCLC OUTC 0 cap_cmim w=36.4u l=36.4u

.control
set num_threads=1

* compare the split copy with the whole cell
op
let split = v(aout)
let whole = v(aoutc)
let mismatch = abs(split - whole)*1000
echo "AOUT split $&split V, whole cell $&whole V"

* run the voltage injection, then the current injection
ac dec 40 10 1g
let tv = -v(opout)/v(aout)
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

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

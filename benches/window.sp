Difference amplifier and buffer over the electrode window

* supplies, with the two blocks on their own source
VDD VDDA 0 {vdd}
VDDS VDDS 0 {vdd}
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

* amplifier and loaded buffer
XAMP VDDS 0 VREF EL CE IBAMP PD PDB AOUT diff_amp
CWAOUT AOUT 0 50f
XBUF VDDS 0 AOUT IBBUF PD PDB OUT buffer
XCL OUT 0 cap_cmim w=36.4u l=36.4u

.control
set num_threads=1

* sweep EL across CE - 0.15 V to CE + 0.15 V
dc VELS 1.35 1.65 5m
let ideal = v(vref) + 4*(v(el) - v(ce))
let dev = abs(v(out) - ideal)*1000
let supply = -i(vdds)*1e6
let elmin = vecmin(v(el) - v(ce))
let elmax = vecmax(v(el) - v(ce))
let outmin = vecmin(v(out))
let outmax = vecmax(v(out))
echo "EL - CE from $&elmin to $&elmax V, OUT from $&outmin to $&outmax V"

* report only a sweep that reached both ends of the window
if elmin < -0.149 & elmax > 0.149
  let worst = vecmax(dev)
  let current = vecmax(supply)
  echo "max_dev_mv = $&worst"
  echo "supply_ua = $&current"
else
  echo "sweep did not cover the window"
end

* DC drawn from the electrode at EL = CE, in the nominal LSB of range 1 (0.5 uA)
meas dc el_dc find i(VELS) at=1.5
let network = abs(el_dc) / 0.5u
echo "network_lsb = $&network"

* drive EL far outside the window for OUT's full swing
dc VELS 0.3 2.7 10m
let swing_low = vecmin(v(out))
let swing_high = vecmax(v(out))
echo "out_low_v = $&swing_low"
echo "out_high_v = $&swing_high"

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

Skomon model parameters, difference amplifier and buffer

* Feed the supply and the reference
VDD VDDA 0 {vdd}
VREFS VREFS 0 1.26
RREF VREFS VREF 100

* Drive EL through a source resistance and meter its current
VELS ELS 0 dc 1.5 ac 1
REL ELS ELM 10k
VIEL ELM EL 0
VCES CES 0 1.5
RCE CES CE 100

* Power-down released
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k

* Bias
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XMIREF IREF IREF 0 0 sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* Amplifier and buffer into the sampling capacitor
CWIREL EL 0 150f
XAMP VDDA 0 VREF EL CE IBAMP PD PDB AOUT diff_amp
CWAOUT AOUT 0 50f
XBUF VDDA 0 AOUT IBBUF PD PDB OUT buffer
XCL OUT 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Sweep EL across and beyond the electrode window
dc VELS 0.9 2.1 5m
let difference = v(el) - v(ce)
wrdata sense_dc.dat difference v(aout) v(out) i(VIEL) v(el) v(vref)

* Take both closed-loop responses
ac dec 40 1k 1g
let amp_response = mag(v(aout) / v(el))
let buffer_response = mag(v(out) / v(aout))
wrdata sense_ac.dat amp_response buffer_response

* Rest levels in power-down
let high = @vdd[dc]
alter VPD dc = $&high
alter VPDB dc = 0
op
let rest_out = v(out)
let rest_aout = v(aout)
print rest_out rest_aout

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

Skomon model parameters, amplifier and buffer wake-up

* Feed the supply and the reference
VDD VDDA 0 {vdd}
VREFS VREFS 0 1.26
RREF VREFS VREF 100

* Hold EL 75 mV above CE, the peak of the lowest range into 10 kOhm
VELS ELS 0 1.575
REL ELS EL 10k
VCES CES 0 1.5
RCE CES CE 100

* Release power-down at 2 us after a long power-down
VPD PDS 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
RPD PDS PD 1k
VPDB PDBS 0 pwl(0 0 2u 0 2.005u {vdd})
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
save v(out) v(aout)
tran 2n 12u 0 10n
wrdata sense_wake.dat v(out) v(aout)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

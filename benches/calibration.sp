* Skomon calibration ring, the same work on every machine

* Supply
VVDD VDD 0 3.3

* Ring of 51 inverters, kicked by one node's initial condition
.subckt calibration_inverter IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CL OUT VSS 20f
.ends calibration_inverter

XI0 N0 N1 VDD 0 calibration_inverter
XI1 N1 N2 VDD 0 calibration_inverter
XI2 N2 N3 VDD 0 calibration_inverter
XI3 N3 N4 VDD 0 calibration_inverter
XI4 N4 N5 VDD 0 calibration_inverter
XI5 N5 N6 VDD 0 calibration_inverter
XI6 N6 N7 VDD 0 calibration_inverter
XI7 N7 N8 VDD 0 calibration_inverter
XI8 N8 N9 VDD 0 calibration_inverter
XI9 N9 N10 VDD 0 calibration_inverter
XI10 N10 N11 VDD 0 calibration_inverter
XI11 N11 N12 VDD 0 calibration_inverter
XI12 N12 N13 VDD 0 calibration_inverter
XI13 N13 N14 VDD 0 calibration_inverter
XI14 N14 N15 VDD 0 calibration_inverter
XI15 N15 N16 VDD 0 calibration_inverter
XI16 N16 N17 VDD 0 calibration_inverter
XI17 N17 N18 VDD 0 calibration_inverter
XI18 N18 N19 VDD 0 calibration_inverter
XI19 N19 N20 VDD 0 calibration_inverter
XI20 N20 N21 VDD 0 calibration_inverter
XI21 N21 N22 VDD 0 calibration_inverter
XI22 N22 N23 VDD 0 calibration_inverter
XI23 N23 N24 VDD 0 calibration_inverter
XI24 N24 N25 VDD 0 calibration_inverter
XI25 N25 N26 VDD 0 calibration_inverter
XI26 N26 N27 VDD 0 calibration_inverter
XI27 N27 N28 VDD 0 calibration_inverter
XI28 N28 N29 VDD 0 calibration_inverter
XI29 N29 N30 VDD 0 calibration_inverter
XI30 N30 N31 VDD 0 calibration_inverter
XI31 N31 N32 VDD 0 calibration_inverter
XI32 N32 N33 VDD 0 calibration_inverter
XI33 N33 N34 VDD 0 calibration_inverter
XI34 N34 N35 VDD 0 calibration_inverter
XI35 N35 N36 VDD 0 calibration_inverter
XI36 N36 N37 VDD 0 calibration_inverter
XI37 N37 N38 VDD 0 calibration_inverter
XI38 N38 N39 VDD 0 calibration_inverter
XI39 N39 N40 VDD 0 calibration_inverter
XI40 N40 N41 VDD 0 calibration_inverter
XI41 N41 N42 VDD 0 calibration_inverter
XI42 N42 N43 VDD 0 calibration_inverter
XI43 N43 N44 VDD 0 calibration_inverter
XI44 N44 N45 VDD 0 calibration_inverter
XI45 N45 N46 VDD 0 calibration_inverter
XI46 N46 N47 VDD 0 calibration_inverter
XI47 N47 N48 VDD 0 calibration_inverter
XI48 N48 N49 VDD 0 calibration_inverter
XI49 N49 N50 VDD 0 calibration_inverter
XI50 N50 N0 VDD 0 calibration_inverter
.ic v(N0)=0 v(N1)=3.3

.control
set num_threads=1
save v(N0)
tran 0.1n 0.25u 0 0.1n uic
meas tran period trig v(N0) val=1.65 rise=3 targ v(N0) val=1.65 rise=4
print period

* count the work
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

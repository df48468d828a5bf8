* ZTC current reference

.subckt ztc_ref VDDA VSS VREF PD PDB IREF IBAMP IBBUF

* open the divider in power-down
XMSW VREF PDB VTOP VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so its on-resistance is 0.2% of the divider

* divide VREF down to the ZTC tap
* ZTC VGS (W 1u, L 1u) ss 0.898, tt 0.850, ff 0.800 V; with RS the best tap is ss 1.149, tt 1.085, ff 1.019 V; tap set to 1.081 V
XRTOP VTOP TAP VSS rppd w=0.5u l=84u $ sets the tap ratio 0.861
XRBOT TAP VSS VSS rppd w=0.5u l=520u $ 310 kOhm in total keeps the divider under 5 uA at bcs

* bias the ZTC pair through the source resistor
XMZ1 DZ TAP SZ VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the 1u-wide device has its ZTC point below 0.9 V, wider ones sit near 1.0 V
XMZ2 DZ TAP SZ VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second unit doubles the branch to 6.4 uA
XRS SZ VSS VSS rppd w=0.5u l=60u $ 31 kOhm drops 0.2 V, which halves the corner movement of the ZTC tap

* hold the ZTC drain
XMC PG VTOP DZ VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, so the drain stays 0.22 V above the source at ss

* mirror the branch to the outputs
XMPD PG PG VDDA VDDA sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ width sets IREF to 4.0 uA at tt
XMPR IREF PG VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ long, so 3.0 to 3.6 V moves IREF by 0.5% without a cascode
XMPA IBAMP PG VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as IREF
XMPB IBBUF PG VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as IREF

* pull the mirror gate to VDDA in power-down
XMPU PG PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only holds the gate line

* add wire loads
CWR IREF VSS 30f $ wire load
CWA IBAMP VSS 30f $ wire load
CWB IBBUF VSS 30f $ wire load
CWT VTOP VSS 50f $ divider wire load
CWP TAP VSS 50f $ divider wire load

.ends ztc_ref

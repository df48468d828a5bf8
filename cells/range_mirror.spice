* Range mirror

.subckt range_mirror VDDA VSS IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB IM

* Reference diode through its cascode
* The IREF node is also the cascode gate line. XRBIAS holds the diode's drain at
* about 0.25 V above its cascode's source so the reference device stays saturated.
XRBIAS IREF RG VSS rhigh w=1u l=46u $ 62 kOhm, 0.25 V at 4 uA
XMRC RG IREF RS VSS sg13_hv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same density as the branch cascodes
XMR RS RG VSS VSS sg13_hv_nmos w=4u l=4u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA units, long enough to hold 1% ratios

* Branch 0, 8 uA
XM0 S0 RG VSS VSS sg13_hv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 units
XM0C IM C0 S0 VSS sg13_hv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch

* Branch 1, 16 uA
XM1 S1 RG VSS VSS sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units
XM1C IM C1 S1 VSS sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch

* Branch 2, 32 uA
XM2 S2 RG VSS VSS sg13_hv_nmos w=4u l=4u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 units
XM2C IM C2 S2 VSS sg13_hv_nmos w=4u l=1u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch

* Cascode gate switches
XS0 C0 RNG0 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS0B C0 RNG0B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XS1 C1 RNG1 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS1B C1 RNG1B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XS2 C2 RNG2 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS2B C2 RNG2B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Power-down clamps
XPD1 IREF PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XPD2 RG PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

.ends range_mirror

* Output buffer

* Folded-cascode OTA, PMOS input
.subckt buffer_core VDDA VSS INP INN IBBUF PD PDB OUT

* bias from IBBUF
XMB0 IBBUF IBBUF VSS VSS sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 uA reference diode
XMB1 VBP IBBUF VSS VSS sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 uA into the tail's diode
XMBP VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ tail mirror diode
XMB2 VCN VBP VDDA VDDA sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 uA into the NMOS cascode diode
XMCN VCN VCN VSS VSS sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ narrow so that VCN clears the sinks' saturation
XMB3 VCP IBBUF VSS VSS sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 uA out of the PMOS cascode diode
XMCP VCP VCP VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ narrow so that VCP clears the top mirror's saturation

* input pair in its own well, so that its source headroom has no body effect
XM0 S VBP VDDA VDDA sg13_hv_pmos w=24u l=1u ng=4 as=6p ad=6p ps=36u pd=36u $ 24 uA tail, sets the slew into 2 pF
XM1 F1 INP S S sg13_hv_pmos w=32u l=1u ng=4 as=8p ad=8p ps=48u pd=48u $ weak inversion for gm and a low gate voltage at 1.86 V in
XM2 F2 INN S S sg13_hv_pmos w=32u l=1u ng=4 as=8p ad=8p ps=48u pd=48u $ matched to XM1

* folding sinks and NMOS cascodes
XM3 F1 IBBUF VSS VSS sg13_hv_nmos w=24u l=2u ng=4 as=6p ad=6p ps=36u pd=36u $ 24 uA, equal to the tail for a symmetric slew
XM4 F2 IBBUF VSS VSS sg13_hv_nmos w=24u l=2u ng=4 as=6p ad=6p ps=36u pd=36u $ matched to XM3
XM5 D VCN F1 VSS sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ 12 uA cascode
XM6 OUT VCN F2 VSS sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ matched to XM5

* low-voltage cascode mirror on top
XM7 T1 D VDDA VDDA sg13_hv_pmos w=12u l=2u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ 12 uA mirror, long for output resistance
XM8 T2 D VDDA VDDA sg13_hv_pmos w=12u l=2u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ matched to XM7
XM9 D VCP T1 VDDA sg13_hv_pmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ cascode
XM10 OUT VCP T2 VDDA sg13_hv_pmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ matched to XM9

* power-down clamps
XSB0 IBBUF PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSBP VBP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSCN VCN PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSCP VCP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSD D PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSO OUT PD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ discharges the 2 pF sampling cap

.ends buffer_core

.subckt buffer VDDA VSS IN IBBUF PD PDB OUT
XCORE VDDA VSS IN OUT IBBUF PD PDB OUT buffer_core
.ends buffer

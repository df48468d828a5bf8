* Level shifter

.subckt level_shifter VDDA VDDD VSS IN OUT OUTB

* invert the input on the logic supply
XMPI INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the MN2 gate alone
XMNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the PMOS width for a centred trip point

* pull one side down
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ must overpower the latch PMOS with 1.08 V of gate drive at ss and 3.6 V
XMN2 OUT INB VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as MN1

* latch the outputs at VDDA
XMP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak and long, so the pull-down wins
XMP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as MP1

.ends level_shifter

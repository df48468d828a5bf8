* Fail-safe PD level shifter

.subckt level_shifter_pd VDDA VDDD VSS IN OUT OUTB

* invert the input on the logic supply
XMPI INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the MN2 gate alone
XMNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the PMOS width for a centred trip point

* pull one side down
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as in level_shifter
XMN2 OUT INB VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as in level_shifter, and also sets the VDDD level where PD is forced

* latch the outputs at VDDA
XMP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak and long, so the pull-down wins
XMP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as MP1

* force PD high without VDDD
* The pull-up is never off. Its gate sits on VDDD, so it carries 0.19 to 0.29 uA
* through MN2 while active, and nothing once it has forced PD.
XMF1 OUT VDDD F1 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four long units in series, 40 um in all, for a current far below MN2's
XMF2 F1 VDDD F2 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as MF1
XMF3 F2 VDDD F3 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as MF1
XMF4 F3 VDDD VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as MF1
XMFB OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while active, so it draws nothing; long, to slow the PD release little

.ends level_shifter_pd

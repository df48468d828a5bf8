* Difference amplifier

* Two-stage Miller op-amp
.subckt diff_amp_core VDDA VSS INP INN IBAMP PD PDB OUT

* bias
XMB IBAMP IBAMP VSS VSS sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 uA reference diode, long for mirror accuracy
XMT TAIL IBAMP VSS VSS sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u $ 10 uA tail, 2.5 times the diode

* input stage
XM1 MIR INN TAIL VSS sg13_hv_nmos w=20u l=1u ng=4 as=5p ad=5p ps=30u pd=30u $ wide for gm at 5 uA, sets the crossover with CC
XM2 N1 INP TAIL VSS sg13_hv_nmos w=20u l=1u ng=4 as=5p ad=5p ps=30u pd=30u $ matched to XM1
XM3 MIR MIR VDDA VDDA sg13_hv_pmos w=5u l=1u as=2p ad=2p ps=10.8u pd=10.8u $ mirror load
XM4 N1 MIR VDDA VDDA sg13_hv_pmos w=5u l=1u as=2p ad=2p ps=10.8u pd=10.8u $ matched to XM3

* output stage
XM6 OUT N1 VDDA VDDA sg13_hv_pmos w=24u l=1u ng=4 as=6p ad=6p ps=36u pd=36u $ 24 uA at the load's current density, zero systematic offset
XM7 OUT IBAMP VSS VSS sg13_hv_nmos w=24u l=2u ng=4 as=6p ad=6p ps=36u pd=36u $ 24 uA sink, six times the diode

* Miller compensation
XRZ N1 NZ VSS rppd w=0.5u l=20u $ about 10 kOhm, moves the zero into the left half plane
XCC NZ OUT cap_cmim w=28u l=28u $ 1.2 pF for a 2 MHz loop crossover at a feedback factor of 1/5

* power-down clamps
XSB IBAMP PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, only holds the bias line at VSS
XSM MIR PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, only holds the mirror gate
XSN N1 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, keeps XM6 off

* wire load
CWBIAS IBAMP VSS 20f

.ends diff_amp_core

* Gain-of-4 network with its power-down switches
.subckt diff_amp_network VDDA VSS VREF EL CE INP INN AOUT PD PDB

* Every resistor is a chain of one 1.1 MOhm rhigh unit, so the 1:4 ratios are
* exact. The body of a unit sits on VSS or on an n-well tied to INN, ELS or
* AOUT. At power-down release the chains move from a flat profile to a sloped
* one, and their body charge reaches INP and INN through the megohm network.
* With every body on VSS this gave a 6 mV tail lasting 30 us at the output.
* The wells are split so that this charge has no net share at INP and INN.

* R1, 3.3 MOhm from CE to INN
XR1_1 CE R11 VSS rhigh w=0.5u l=34u b=9 $ 1.1 MOhm unit, so R1 keeps the electrode's DC near 0.05 LSB at fast_hot
XR1_2 R11 R12 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR1_3 R12 INN INN rhigh w=0.5u l=34u b=9 $ same unit

* R2, 13 MOhm from INN to AOUT
XR2_1 INN R21 VSS rhigh w=0.5u l=34u b=9 $ same unit as R1, for the exact ratio
XR2_2 R21 R22 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR2_3 R22 R23 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR2_4 R23 R24 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR2_5 R24 R25 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_6 R25 R26 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_7 R26 R27 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_8 R27 R28 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_9 R28 R29 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_10 R29 R210 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_11 R210 R211 AOUT rhigh w=0.5u l=34u b=9 $ same unit
XR2_12 R211 AOUT AOUT rhigh w=0.5u l=34u b=9 $ same unit

* R3, 3.3 MOhm from ELS to INP
XR3_1 ELS R31 ELS rhigh w=0.5u l=34u b=9 $ same unit as R1
XR3_2 R31 R32 ELS rhigh w=0.5u l=34u b=9 $ same unit
XR3_3 R32 INP ELS rhigh w=0.5u l=34u b=9 $ same unit

* R4, 13 MOhm from INP to VREF
XR4_1 INP R41 ELS rhigh w=0.5u l=34u b=9 $ same unit as R1
XR4_2 R41 R42 ELS rhigh w=0.5u l=34u b=9 $ same unit
XR4_3 R42 R43 ELS rhigh w=0.5u l=34u b=9 $ same unit
XR4_4 R43 R44 ELS rhigh w=0.5u l=34u b=9 $ same unit
XR4_5 R44 R45 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_6 R45 R46 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_7 R46 R47 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_8 R47 R48 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_9 R48 R49 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_10 R49 R410 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_11 R410 R411 VSS rhigh w=0.5u l=34u b=9 $ same unit
XR4_12 R411 VREF VSS rhigh w=0.5u l=34u b=9 $ same unit

* n-well junctions under the bootstrapped units
CNWINN INN VSS 40f
CNWAOUT AOUT VSS 320f
CNWELS ELS VSS 280f

* Cancel the megohm poles with caps in the resistor ratio. C1 and C3 were
* trimmed in simulation for the node capacitance at INN and INP, which includes
* the unit ends on the ELS well.
XC1 INN CE cap_cmim w=62.66u l=62.66u $ 4 C2 less the node capacitance at INN
XC2 INN AOUT cap_cmim w=31.6u l=31.6u $ 1.5 pF
XC3 INP ELS cap_cmim w=63.66u l=63.66u $ 4 (C4 plus the node capacitance at INP)
XC4 INP VREF cap_cmim w=31.6u l=31.6u $ 1.5 pF

* wire loads
CWINN INN VSS 10f
CWINP INP VSS 10f

* connect R3 to the electrode
XSEN ELS PDB EL VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ a few kOhm, so C3 charges in tens of ns
XSEP ELS PD EL VDDA sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ same

* park R3 on VREF in power-down
XSRN ELS PD VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, carries no current
XSRP ELS PDB VREF VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, carries no current

* tie the output to CE in power-down
XSON AOUT PD CE VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, carries no current
XSOP AOUT PDB CE VDDA sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ small, carries no current

.ends diff_amp_network

.subckt diff_amp VDDA VSS VREF EL CE IBAMP PD PDB AOUT
XCORE VDDA VSS INP INN IBAMP PD PDB AOUT diff_amp_core
XNET VDDA VSS VREF EL CE INP INN AOUT PD PDB diff_amp_network
.ends diff_amp

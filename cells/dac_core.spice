* DAC core, the drawn array

.subckt dac_core VDDA VSS EL IREF RG C0 C1 C2 IM GP GN VCP VCN
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30

* Range mirror reference
* The reference diode's drain RG sits one bias-resistor drop below IREF, which is also
* the cascode gate line. The units are repeated instances rather than m copies, because
* the copies of one instance share a single width draw.
XMRC RG IREF RS VSS sg13_hv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same density as the branch cascodes
XMR_0 RS RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2 uA unit, narrow and long for a high overdrive
XMR_1 RS RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit

* Range branches of 4, 8 and 16 units
XM0_0 S0 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM0_1 S0 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM0_2 S0 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM0_3 S0 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM0C IM C0 S0 VSS sg13_hv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch
XM1_0 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_1 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_2 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_3 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_4 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_5 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_6 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1_7 S1 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM1C IM C1 S1 VSS sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch
XM2_0 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_1 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_2 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_3 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_4 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_5 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_6 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_7 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_8 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_9 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_10 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_11 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_12 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_13 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_14 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2_15 S2 RG VSS VSS sg13_hv_nmos w=1.5u l=8u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2C IM C2 S2 VSS sg13_hv_nmos w=4u l=1u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, also the range switch

* PMOS master
XMPM0 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ 98 um2 unit, 0.54% sigma, so a group of 16 matches to 0.14%
XMPM1 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM2 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM3 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM4 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM5 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM6 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM7 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM8 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM9 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM10 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM11 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM12 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM13 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM14 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPM15 GP GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit

* Source units
XMPS0 SA0 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit, same as the master
XMPC0 SB0 VCP SA0 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, 0.15 V overdrive at 3.5 uA
XMPE0 EL THB0 SB0 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switch, about 2 fC a step
XMPD0 VSS TH0 SB0 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dump switch, same as MPE
XMPS1 SA1 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC1 SB1 VCP SA1 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE1 EL THB1 SB1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD1 VSS TH1 SB1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS2 SA2 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC2 SB2 VCP SA2 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE2 EL THB2 SB2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD2 VSS TH2 SB2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS3 SA3 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC3 SB3 VCP SA3 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE3 EL THB3 SB3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD3 VSS TH3 SB3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS4 SA4 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC4 SB4 VCP SA4 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE4 EL THB4 SB4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD4 VSS TH4 SB4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS5 SA5 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC5 SB5 VCP SA5 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE5 EL THB5 SB5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD5 VSS TH5 SB5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS6 SA6 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC6 SB6 VCP SA6 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE6 EL THB6 SB6 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD6 VSS TH6 SB6 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS7 SA7 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC7 SB7 VCP SA7 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE7 EL THB7 SB7 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD7 VSS TH7 SB7 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS8 SA8 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC8 SB8 VCP SA8 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE8 EL THB8 SB8 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD8 VSS TH8 SB8 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS9 SA9 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC9 SB9 VCP SA9 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE9 EL THB9 SB9 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD9 VSS TH9 SB9 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS10 SA10 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC10 SB10 VCP SA10 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE10 EL THB10 SB10 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD10 VSS TH10 SB10 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS11 SA11 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC11 SB11 VCP SA11 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE11 EL THB11 SB11 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD11 VSS TH11 SB11 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS12 SA12 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC12 SB12 VCP SA12 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE12 EL THB12 SB12 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD12 VSS TH12 SB12 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS13 SA13 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC13 SB13 VCP SA13 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE13 EL THB13 SB13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD13 VSS TH13 SB13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS14 SA14 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC14 SB14 VCP SA14 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE14 EL THB14 SB14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD14 VSS TH14 SB14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS15 SA15 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC15 SB15 VCP SA15 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE15 EL THB15 SB15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD15 VSS TH15 SB15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS16 SA16 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC16 SB16 VCP SA16 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE16 EL THB16 SB16 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD16 VSS TH16 SB16 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS17 SA17 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC17 SB17 VCP SA17 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE17 EL THB17 SB17 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD17 VSS TH17 SB17 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS18 SA18 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC18 SB18 VCP SA18 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE18 EL THB18 SB18 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD18 VSS TH18 SB18 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS19 SA19 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC19 SB19 VCP SA19 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE19 EL THB19 SB19 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD19 VSS TH19 SB19 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS20 SA20 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC20 SB20 VCP SA20 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE20 EL THB20 SB20 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD20 VSS TH20 SB20 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS21 SA21 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC21 SB21 VCP SA21 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE21 EL THB21 SB21 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD21 VSS TH21 SB21 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS22 SA22 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC22 SB22 VCP SA22 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE22 EL THB22 SB22 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD22 VSS TH22 SB22 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS23 SA23 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC23 SB23 VCP SA23 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE23 EL THB23 SB23 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD23 VSS TH23 SB23 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS24 SA24 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC24 SB24 VCP SA24 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE24 EL THB24 SB24 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD24 VSS TH24 SB24 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS25 SA25 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC25 SB25 VCP SA25 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE25 EL THB25 SB25 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD25 VSS TH25 SB25 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS26 SA26 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC26 SB26 VCP SA26 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE26 EL THB26 SB26 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD26 VSS TH26 SB26 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS27 SA27 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC27 SB27 VCP SA27 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE27 EL THB27 SB27 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD27 VSS TH27 SB27 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS28 SA28 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC28 SB28 VCP SA28 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE28 EL THB28 SB28 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD28 VSS TH28 SB28 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS29 SA29 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC29 SB29 VCP SA29 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE29 EL THB29 SB29 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD29 VSS TH29 SB29 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump
XMPS30 SA30 GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPC30 SB30 VCP SA30 VDDA sg13_hv_pmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMPE30 EL THB30 SB30 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to EL
XMPD30 VSS TH30 SB30 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to dump

* PMOS copy into the NMOS master
XMPK0 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit, matched to the sources
XMPK1 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK2 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK3 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK4 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK5 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK6 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK7 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK8 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK9 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK10 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK11 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK12 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK13 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK14 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPK15 KA GP VDDA VDDA sg13_hv_pmos w=14u l=7u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ unit
XMPKC GN VCP KA VDDA sg13_hv_pmos w=64u l=0.7u as=21.76p ad=21.76p ps=128.7u pd=128.7u $ 16 cascodes in one, same density as the sources

* NMOS master, diode-connected through its cascode
XMNMC GN VCN NA VSS sg13_hv_nmos w=64u l=0.7u as=21.76p ad=21.76p ps=128.7u pd=128.7u $ 16 cascodes in one, same density as the sinks
XMNM0 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 240 um2 unit, 0.52% sigma, so a group of 16 matches to 0.13%
XMNM1 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM2 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM3 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM4 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM5 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM6 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM7 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM8 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM9 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM10 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM11 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM12 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM13 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM14 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNM15 NA GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit

* Sink units
XMNS0 NB0 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit, same as the master
XMNC0 EL VCN NB0 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, holds the unit 0.2 V above its saturation voltage
XMNS1 NB1 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC1 EL VCN NB1 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS2 NB2 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC2 EL VCN NB2 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS3 NB3 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC3 EL VCN NB3 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS4 NB4 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC4 EL VCN NB4 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS5 NB5 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC5 EL VCN NB5 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS6 NB6 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC6 EL VCN NB6 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS7 NB7 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC7 EL VCN NB7 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS8 NB8 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC8 EL VCN NB8 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS9 NB9 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC9 EL VCN NB9 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS10 NB10 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC10 EL VCN NB10 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS11 NB11 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC11 EL VCN NB11 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS12 NB12 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC12 EL VCN NB12 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS13 NB13 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC13 EL VCN NB13 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS14 NB14 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC14 EL VCN NB14 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMNS15 NB15 GN VSS VSS sg13_hv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit
XMNC15 EL VCN NB15 VSS sg13_hv_nmos w=4u l=0.7u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode

.ends dac_core

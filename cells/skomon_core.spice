* Skomon analog core

* Reference, DAC and difference amplifier
* The lean balance bench holds this part alone, because the buffer draws nothing
* from EL.
.subckt skomon_electrode VDDA VSS VREF EL CE AOUT IBBUF PD PDB RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30

* Reference
XREF VDDA VSS VREF PD PDB IREF IBAMP IBBUF ztc_ref

* Current DAC
XDAC VDDA VSS EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Difference amplifier
XAMP VDDA VSS VREF EL CE IBAMP PD PDB AOUT diff_amp

* Wire loads between blocks
CWIREL EL VSS 150f
CWAOUT AOUT VSS 50f
CWIREF IREF VSS 30f
.ends skomon_electrode

.subckt skomon_core VDDA VSS VREF EL CE OUT PD PDB RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30

XELECTRODE VDDA VSS VREF EL CE AOUT IBBUF PD PDB RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ skomon_electrode

* Output buffer
XBUF VDDA VSS AOUT IBBUF PD PDB OUT buffer
.ends skomon_core

.include cells/dac.spice

Skomon model parameters, DAC wake-up at code 31 on range 1

* Feed the supply and the reference
VVDDA VDDA 0 {vdd}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100

* Hold the electrode at the counter electrode
VCES CES 0 1.5
RCE CES CE 10
VIEL EL CE 0

* Release power-down at 2 us after a long power-down
VPD PDS 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
RPD PDS PD 1k
VPDB PDBS 0 pwl(0 0 2u 0 2.005u {vdd})
RPDB PDBS PDB 1k

* Range 1, code 31
VRNG RNGS 0 {vdd}
RRNG0 RNGS RNG0 1k
VRNGB RNGBS 0 0
RRNGB0 RNGBS RNG0B 1k
RRNG1 RNGBS RNG1 1k
RRNGB1 RNGS RNG1B 1k
RRNG2 RNGBS RNG2 1k
RRNGB2 RNGS RNG2B 1k
VLINES LINES 0 {vdd}
VLINESB LINESB 0 0
RTH0 LINES TH0 1k
RTHB0 LINESB THB0 1k
RTH1 LINES TH1 1k
RTHB1 LINESB THB1 1k
RTH2 LINES TH2 1k
RTHB2 LINESB THB2 1k
RTH3 LINES TH3 1k
RTHB3 LINESB THB3 1k
RTH4 LINES TH4 1k
RTHB4 LINESB THB4 1k
RTH5 LINES TH5 1k
RTHB5 LINESB THB5 1k
RTH6 LINES TH6 1k
RTHB6 LINESB THB6 1k
RTH7 LINES TH7 1k
RTHB7 LINESB THB7 1k
RTH8 LINES TH8 1k
RTHB8 LINESB THB8 1k
RTH9 LINES TH9 1k
RTHB9 LINESB THB9 1k
RTH10 LINES TH10 1k
RTHB10 LINESB THB10 1k
RTH11 LINES TH11 1k
RTHB11 LINESB THB11 1k
RTH12 LINES TH12 1k
RTHB12 LINESB THB12 1k
RTH13 LINES TH13 1k
RTHB13 LINESB THB13 1k
RTH14 LINES TH14 1k
RTHB14 LINESB THB14 1k
RTH15 LINES TH15 1k
RTHB15 LINESB THB15 1k
RTH16 LINES TH16 1k
RTHB16 LINESB THB16 1k
RTH17 LINES TH17 1k
RTHB17 LINESB THB17 1k
RTH18 LINES TH18 1k
RTHB18 LINESB THB18 1k
RTH19 LINES TH19 1k
RTHB19 LINESB THB19 1k
RTH20 LINES TH20 1k
RTHB20 LINESB THB20 1k
RTH21 LINES TH21 1k
RTHB21 LINESB THB21 1k
RTH22 LINES TH22 1k
RTHB22 LINESB THB22 1k
RTH23 LINES TH23 1k
RTHB23 LINESB THB23 1k
RTH24 LINES TH24 1k
RTHB24 LINESB THB24 1k
RTH25 LINES TH25 1k
RTHB25 LINESB THB25 1k
RTH26 LINES TH26 1k
RTHB26 LINESB THB26 1k
RTH27 LINES TH27 1k
RTHB27 LINESB THB27 1k
RTH28 LINES TH28 1k
RTHB28 LINESB THB28 1k
RTH29 LINES TH29 1k
RTHB29 LINESB THB29 1k
RTH30 LINES TH30 1k
RTHB30 LINESB THB30 1k

* Reference, range mirror and array
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XDAC VDDA 0 EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Load the amplifier bias outputs with their receiving diodes
XDA IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.include cells/dac.spice

.control
set num_threads=1
save i(VIEL)
tran 5n 14u 0 20n
wrdata dac_wake.dat i(VIEL)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

Skomon model parameters, DAC current of every code on ranges 1 to 7

* Feed the supply and the reference
VVDDA VDDA 0 {vdd}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100

* Hold the electrode at the counter electrode
VCES CES 0 1.5
RCE CES CE 10
VIEL EL CE 0

* Power-down released
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k

* Step range and code with one swept source
* Point k is range floor(k / 32) + 1. The code rises on odd ranges and falls on even
* ones, so that each point starts from a neighbour that differs by one line.
VSWEEP POINT 0 0
BRANGE RANGE 0 V = floor((V(POINT) + 0.5) / 32) + 1
BPLACE PLACE 0 V = V(POINT) - 32 * (V(RANGE) - 1)
BODD ODD 0 V = V(RANGE) - 2 * floor(V(RANGE) / 2 + 0.25)
BCODE CODE 0 V = V(PLACE) + (1 - V(ODD)) * (31 - 2 * V(PLACE))

* Drive the control lines at VDDA level
BRNG0 RNGS0 0 V = {vdd} * V(ODD)
RRNG0 RNGS0 RNG0 1k
BRNGB0 RNGBS0 0 V = {vdd} * (1 - V(ODD))
RRNGB0 RNGBS0 RNG0B 1k
BRNG1 RNGS1 0 V = {vdd} * (floor(V(RANGE) / 2 + 0.25) - 2 * floor(V(RANGE) / 4 + 0.125))
RRNG1 RNGS1 RNG1 1k
BRNGB1 RNGBS1 0 V = {vdd} * (1 - floor(V(RANGE) / 2 + 0.25) + 2 * floor(V(RANGE) / 4 + 0.125))
RRNGB1 RNGBS1 RNG1B 1k
BRNG2 RNGS2 0 V = {vdd} * floor(V(RANGE) / 4 + 0.125)
RRNG2 RNGS2 RNG2 1k
BRNGB2 RNGBS2 0 V = {vdd} * (1 - floor(V(RANGE) / 4 + 0.125))
RRNGB2 RNGBS2 RNG2B 1k
BTH0 THS0 0 V = {vdd} * u(V(CODE) - 0.5)
RTH0 THS0 TH0 1k
BTHB0 THBS0 0 V = {vdd} * (1 - u(V(CODE) - 0.5))
RTHB0 THBS0 THB0 1k
BTH1 THS1 0 V = {vdd} * u(V(CODE) - 1.5)
RTH1 THS1 TH1 1k
BTHB1 THBS1 0 V = {vdd} * (1 - u(V(CODE) - 1.5))
RTHB1 THBS1 THB1 1k
BTH2 THS2 0 V = {vdd} * u(V(CODE) - 2.5)
RTH2 THS2 TH2 1k
BTHB2 THBS2 0 V = {vdd} * (1 - u(V(CODE) - 2.5))
RTHB2 THBS2 THB2 1k
BTH3 THS3 0 V = {vdd} * u(V(CODE) - 3.5)
RTH3 THS3 TH3 1k
BTHB3 THBS3 0 V = {vdd} * (1 - u(V(CODE) - 3.5))
RTHB3 THBS3 THB3 1k
BTH4 THS4 0 V = {vdd} * u(V(CODE) - 4.5)
RTH4 THS4 TH4 1k
BTHB4 THBS4 0 V = {vdd} * (1 - u(V(CODE) - 4.5))
RTHB4 THBS4 THB4 1k
BTH5 THS5 0 V = {vdd} * u(V(CODE) - 5.5)
RTH5 THS5 TH5 1k
BTHB5 THBS5 0 V = {vdd} * (1 - u(V(CODE) - 5.5))
RTHB5 THBS5 THB5 1k
BTH6 THS6 0 V = {vdd} * u(V(CODE) - 6.5)
RTH6 THS6 TH6 1k
BTHB6 THBS6 0 V = {vdd} * (1 - u(V(CODE) - 6.5))
RTHB6 THBS6 THB6 1k
BTH7 THS7 0 V = {vdd} * u(V(CODE) - 7.5)
RTH7 THS7 TH7 1k
BTHB7 THBS7 0 V = {vdd} * (1 - u(V(CODE) - 7.5))
RTHB7 THBS7 THB7 1k
BTH8 THS8 0 V = {vdd} * u(V(CODE) - 8.5)
RTH8 THS8 TH8 1k
BTHB8 THBS8 0 V = {vdd} * (1 - u(V(CODE) - 8.5))
RTHB8 THBS8 THB8 1k
BTH9 THS9 0 V = {vdd} * u(V(CODE) - 9.5)
RTH9 THS9 TH9 1k
BTHB9 THBS9 0 V = {vdd} * (1 - u(V(CODE) - 9.5))
RTHB9 THBS9 THB9 1k
BTH10 THS10 0 V = {vdd} * u(V(CODE) - 10.5)
RTH10 THS10 TH10 1k
BTHB10 THBS10 0 V = {vdd} * (1 - u(V(CODE) - 10.5))
RTHB10 THBS10 THB10 1k
BTH11 THS11 0 V = {vdd} * u(V(CODE) - 11.5)
RTH11 THS11 TH11 1k
BTHB11 THBS11 0 V = {vdd} * (1 - u(V(CODE) - 11.5))
RTHB11 THBS11 THB11 1k
BTH12 THS12 0 V = {vdd} * u(V(CODE) - 12.5)
RTH12 THS12 TH12 1k
BTHB12 THBS12 0 V = {vdd} * (1 - u(V(CODE) - 12.5))
RTHB12 THBS12 THB12 1k
BTH13 THS13 0 V = {vdd} * u(V(CODE) - 13.5)
RTH13 THS13 TH13 1k
BTHB13 THBS13 0 V = {vdd} * (1 - u(V(CODE) - 13.5))
RTHB13 THBS13 THB13 1k
BTH14 THS14 0 V = {vdd} * u(V(CODE) - 14.5)
RTH14 THS14 TH14 1k
BTHB14 THBS14 0 V = {vdd} * (1 - u(V(CODE) - 14.5))
RTHB14 THBS14 THB14 1k
BTH15 THS15 0 V = {vdd} * u(V(CODE) - 15.5)
RTH15 THS15 TH15 1k
BTHB15 THBS15 0 V = {vdd} * (1 - u(V(CODE) - 15.5))
RTHB15 THBS15 THB15 1k
BTH16 THS16 0 V = {vdd} * u(V(CODE) - 16.5)
RTH16 THS16 TH16 1k
BTHB16 THBS16 0 V = {vdd} * (1 - u(V(CODE) - 16.5))
RTHB16 THBS16 THB16 1k
BTH17 THS17 0 V = {vdd} * u(V(CODE) - 17.5)
RTH17 THS17 TH17 1k
BTHB17 THBS17 0 V = {vdd} * (1 - u(V(CODE) - 17.5))
RTHB17 THBS17 THB17 1k
BTH18 THS18 0 V = {vdd} * u(V(CODE) - 18.5)
RTH18 THS18 TH18 1k
BTHB18 THBS18 0 V = {vdd} * (1 - u(V(CODE) - 18.5))
RTHB18 THBS18 THB18 1k
BTH19 THS19 0 V = {vdd} * u(V(CODE) - 19.5)
RTH19 THS19 TH19 1k
BTHB19 THBS19 0 V = {vdd} * (1 - u(V(CODE) - 19.5))
RTHB19 THBS19 THB19 1k
BTH20 THS20 0 V = {vdd} * u(V(CODE) - 20.5)
RTH20 THS20 TH20 1k
BTHB20 THBS20 0 V = {vdd} * (1 - u(V(CODE) - 20.5))
RTHB20 THBS20 THB20 1k
BTH21 THS21 0 V = {vdd} * u(V(CODE) - 21.5)
RTH21 THS21 TH21 1k
BTHB21 THBS21 0 V = {vdd} * (1 - u(V(CODE) - 21.5))
RTHB21 THBS21 THB21 1k
BTH22 THS22 0 V = {vdd} * u(V(CODE) - 22.5)
RTH22 THS22 TH22 1k
BTHB22 THBS22 0 V = {vdd} * (1 - u(V(CODE) - 22.5))
RTHB22 THBS22 THB22 1k
BTH23 THS23 0 V = {vdd} * u(V(CODE) - 23.5)
RTH23 THS23 TH23 1k
BTHB23 THBS23 0 V = {vdd} * (1 - u(V(CODE) - 23.5))
RTHB23 THBS23 THB23 1k
BTH24 THS24 0 V = {vdd} * u(V(CODE) - 24.5)
RTH24 THS24 TH24 1k
BTHB24 THBS24 0 V = {vdd} * (1 - u(V(CODE) - 24.5))
RTHB24 THBS24 THB24 1k
BTH25 THS25 0 V = {vdd} * u(V(CODE) - 25.5)
RTH25 THS25 TH25 1k
BTHB25 THBS25 0 V = {vdd} * (1 - u(V(CODE) - 25.5))
RTHB25 THBS25 THB25 1k
BTH26 THS26 0 V = {vdd} * u(V(CODE) - 26.5)
RTH26 THS26 TH26 1k
BTHB26 THBS26 0 V = {vdd} * (1 - u(V(CODE) - 26.5))
RTHB26 THBS26 THB26 1k
BTH27 THS27 0 V = {vdd} * u(V(CODE) - 27.5)
RTH27 THS27 TH27 1k
BTHB27 THBS27 0 V = {vdd} * (1 - u(V(CODE) - 27.5))
RTHB27 THBS27 THB27 1k
BTH28 THS28 0 V = {vdd} * u(V(CODE) - 28.5)
RTH28 THS28 TH28 1k
BTHB28 THBS28 0 V = {vdd} * (1 - u(V(CODE) - 28.5))
RTHB28 THBS28 THB28 1k
BTH29 THS29 0 V = {vdd} * u(V(CODE) - 29.5)
RTH29 THS29 TH29 1k
BTHB29 THBS29 0 V = {vdd} * (1 - u(V(CODE) - 29.5))
RTHB29 THBS29 THB29 1k
BTH30 THS30 0 V = {vdd} * u(V(CODE) - 30.5)
RTH30 THS30 TH30 1k
BTHB30 THBS30 0 V = {vdd} * (1 - u(V(CODE) - 30.5))
RTHB30 THBS30 THB30 1k

* Reference, range mirror and array
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XDAC VDDA 0 EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Load the amplifier bias outputs with their receiving diodes
XDA IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Land the first point with the boost ended
* The sweep carries each solution on to the next point, so only the first one
* starts from these values.
.nodeset v(xdac.xbias.timer)={vdd} v(xdac.xbias.timerb)=0
.nodeset v(xdac.xbias.boostb)={vdd} v(xdac.xbias.boost)=0
.nodeset v(iref)=1.36 v(xdac.rg)=1.08 v(xdac.gn)=0.68 v(xdac.vcn)=0.93
.nodeset v(xdac.gp)={vdd-0.77} v(xdac.im)={vdd-0.78} v(xdac.vcp)={vdd-1.09} v(xref.pg)={vdd-1.0}
.nodeset v(xdac.xcore.ka)={vdd-0.3} v(xdac.xcore.na)=0.24 v(xdac.xcore.rs)=0.53
.nodeset v(xdac.xcore.sa0)={vdd-0.3} v(xdac.xcore.sa1)={vdd-0.3} v(xdac.xcore.sa2)={vdd-0.3} v(xdac.xcore.sa3)={vdd-0.3} v(xdac.xcore.sa4)={vdd-0.3} v(xdac.xcore.sa5)={vdd-0.3} v(xdac.xcore.sa6)={vdd-0.3} v(xdac.xcore.sa7)={vdd-0.3} v(xdac.xcore.sa8)={vdd-0.3} v(xdac.xcore.sa9)={vdd-0.3} v(xdac.xcore.sa10)={vdd-0.3} v(xdac.xcore.sa11)={vdd-0.3} v(xdac.xcore.sa12)={vdd-0.3} v(xdac.xcore.sa13)={vdd-0.3} v(xdac.xcore.sa14)={vdd-0.3} v(xdac.xcore.sa15)={vdd-0.3} v(xdac.xcore.sa16)={vdd-0.3} v(xdac.xcore.sa17)={vdd-0.3} v(xdac.xcore.sa18)={vdd-0.3} v(xdac.xcore.sa19)={vdd-0.3} v(xdac.xcore.sa20)={vdd-0.3} v(xdac.xcore.sa21)={vdd-0.3} v(xdac.xcore.sa22)={vdd-0.3} v(xdac.xcore.sa23)={vdd-0.3} v(xdac.xcore.sa24)={vdd-0.3} v(xdac.xcore.sa25)={vdd-0.3} v(xdac.xcore.sa26)={vdd-0.3} v(xdac.xcore.sa27)={vdd-0.3} v(xdac.xcore.sa28)={vdd-0.3} v(xdac.xcore.sa29)={vdd-0.3} v(xdac.xcore.sa30)={vdd-0.3}
.nodeset v(xdac.xcore.sb0)=1.4 v(xdac.xcore.sb1)=1.4 v(xdac.xcore.sb2)=1.4 v(xdac.xcore.sb3)=1.4 v(xdac.xcore.sb4)=1.4 v(xdac.xcore.sb5)=1.4 v(xdac.xcore.sb6)=1.4 v(xdac.xcore.sb7)=1.4 v(xdac.xcore.sb8)=1.4 v(xdac.xcore.sb9)=1.4 v(xdac.xcore.sb10)=1.4 v(xdac.xcore.sb11)=1.4 v(xdac.xcore.sb12)=1.4 v(xdac.xcore.sb13)=1.4 v(xdac.xcore.sb14)=1.4 v(xdac.xcore.sb15)=1.4 v(xdac.xcore.sb16)=1.4 v(xdac.xcore.sb17)=1.4 v(xdac.xcore.sb18)=1.4 v(xdac.xcore.sb19)=1.4 v(xdac.xcore.sb20)=1.4 v(xdac.xcore.sb21)=1.4 v(xdac.xcore.sb22)=1.4 v(xdac.xcore.sb23)=1.4 v(xdac.xcore.sb24)=1.4 v(xdac.xcore.sb25)=1.4 v(xdac.xcore.sb26)=1.4 v(xdac.xcore.sb27)=1.4 v(xdac.xcore.sb28)=1.4 v(xdac.xcore.sb29)=1.4 v(xdac.xcore.sb30)=1.4
.nodeset v(xdac.xcore.nb0)=0.26 v(xdac.xcore.nb1)=0.26 v(xdac.xcore.nb2)=0.26 v(xdac.xcore.nb3)=0.26 v(xdac.xcore.nb4)=0.26 v(xdac.xcore.nb5)=0.26 v(xdac.xcore.nb6)=0.26 v(xdac.xcore.nb7)=0.26 v(xdac.xcore.nb8)=0.26 v(xdac.xcore.nb9)=0.26 v(xdac.xcore.nb10)=0.26 v(xdac.xcore.nb11)=0.26 v(xdac.xcore.nb12)=0.26 v(xdac.xcore.nb13)=0.26 v(xdac.xcore.nb14)=0.26 v(xdac.xcore.nb15)=0.26

.include cells/dac.spice

.control
set num_threads=1
save i(VIEL) v(CODE) v(RANGE) v(xdac.xbias.timer) v(xdac.xbias.timerb) v(xdac.xbias.boost) v(xdac.xbias.boostb)
dc VSWEEP 0 223 1
let points = length(i(VIEL))
echo "dac_codes: $&points points"
wrdata dac_codes.dat i(VIEL) v(CODE) v(RANGE) v(xdac.xbias.timer) v(xdac.xbias.timerb) v(xdac.xbias.boost) v(xdac.xbias.boostb)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

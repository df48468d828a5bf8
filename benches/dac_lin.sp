Skomon DAC linearity, every code on ranges 1 to 7

* Resolve the edges coarsely, because every figure is read from a settled stretch.
* Use KLU, because the default solver stopped at power-down release on
* fast_hot mismatch samples (timestep too small at VREF).
.option trtol=200 klu

* Feed the supplies and references
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddl}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100

* Hold the electrode at the counter electrode
VCES CES 0 1.5
RCE CES CE 10
VIEL EL CE 0

* Release power-down, then step the range and every code through kit buffers
* The level shifters are latches, so each code is a settled stretch of one transient
* rather than an operating point of its own.
VPDL PDS 0 PWL(0 {vddl} 0.500u {vddl} 0.505u 0)
RPDL PDS PDD 1k
XBPD PDL PDD VDDD 0 sg13g2_buf_1
XLPD VDDA VDDD 0 PDL PD PDB level_shifter
VRL0 RS0 0 PWL(0.000u {vddl} 10.150u {vddl} 10.155u {0} 16.800u {0} 16.805u {vddl} 23.450u {vddl} 23.455u {0} 30.100u {0} 30.105u {vddl} 36.750u {vddl} 36.755u {0} 43.400u {0} 43.405u {vddl})
RRL0 RS0 RD0 1k
XBR0 RL0 RD0 VDDD 0 sg13g2_buf_1
XLR0 VDDA VDDD 0 RL0 RNG0 RNG0B level_shifter
VRL1 RS1 0 PWL(0.000u {0} 10.150u {0} 10.155u {vddl} 23.450u {vddl} 23.455u {0} 36.750u {0} 36.755u {vddl})
RRL1 RS1 RD1 1k
XBR1 RL1 RD1 VDDD 0 sg13g2_buf_1
XLR1 VDDA VDDD 0 RL1 RNG1 RNG1B level_shifter
VRL2 RS2 0 PWL(0.000u {0} 23.450u {0} 23.455u {vddl})
RRL2 RS2 RD2 1k
XBR2 RL2 RD2 VDDD 0 sg13g2_buf_1
XLR2 VDDA VDDD 0 RL2 RNG2 RNG2B level_shifter
VTL0 TS0 0 PWL(0.000u {0} 5.500u {0} 5.505u {vddl} 10.150u {vddl} 10.155u {0} 12.150u {0} 12.155u {vddl} 16.800u {vddl} 16.805u {0} 18.800u {0} 18.805u {vddl} 23.450u {vddl} 23.455u {0} 25.450u {0} 25.455u {vddl} 30.100u {vddl} 30.105u {0} 32.100u {0} 32.105u {vddl} 36.750u {vddl} 36.755u {0} 38.750u {0} 38.755u {vddl} 43.400u {vddl} 43.405u {0} 45.400u {0} 45.405u {vddl})
RTL0 TS0 TD0 1k
XBT0 TL0 TD0 VDDD 0 sg13g2_buf_1
XLT0 VDDA VDDD 0 TL0 TH0 THB0 level_shifter
VTL1 TS1 0 PWL(0.000u {0} 5.650u {0} 5.655u {vddl} 10.150u {vddl} 10.155u {0} 12.300u {0} 12.305u {vddl} 16.800u {vddl} 16.805u {0} 18.950u {0} 18.955u {vddl} 23.450u {vddl} 23.455u {0} 25.600u {0} 25.605u {vddl} 30.100u {vddl} 30.105u {0} 32.250u {0} 32.255u {vddl} 36.750u {vddl} 36.755u {0} 38.900u {0} 38.905u {vddl} 43.400u {vddl} 43.405u {0} 45.550u {0} 45.555u {vddl})
RTL1 TS1 TD1 1k
XBT1 TL1 TD1 VDDD 0 sg13g2_buf_1
XLT1 VDDA VDDD 0 TL1 TH1 THB1 level_shifter
VTL2 TS2 0 PWL(0.000u {0} 5.800u {0} 5.805u {vddl} 10.150u {vddl} 10.155u {0} 12.450u {0} 12.455u {vddl} 16.800u {vddl} 16.805u {0} 19.100u {0} 19.105u {vddl} 23.450u {vddl} 23.455u {0} 25.750u {0} 25.755u {vddl} 30.100u {vddl} 30.105u {0} 32.400u {0} 32.405u {vddl} 36.750u {vddl} 36.755u {0} 39.050u {0} 39.055u {vddl} 43.400u {vddl} 43.405u {0} 45.700u {0} 45.705u {vddl})
RTL2 TS2 TD2 1k
XBT2 TL2 TD2 VDDD 0 sg13g2_buf_1
XLT2 VDDA VDDD 0 TL2 TH2 THB2 level_shifter
VTL3 TS3 0 PWL(0.000u {0} 5.950u {0} 5.955u {vddl} 10.150u {vddl} 10.155u {0} 12.600u {0} 12.605u {vddl} 16.800u {vddl} 16.805u {0} 19.250u {0} 19.255u {vddl} 23.450u {vddl} 23.455u {0} 25.900u {0} 25.905u {vddl} 30.100u {vddl} 30.105u {0} 32.550u {0} 32.555u {vddl} 36.750u {vddl} 36.755u {0} 39.200u {0} 39.205u {vddl} 43.400u {vddl} 43.405u {0} 45.850u {0} 45.855u {vddl})
RTL3 TS3 TD3 1k
XBT3 TL3 TD3 VDDD 0 sg13g2_buf_1
XLT3 VDDA VDDD 0 TL3 TH3 THB3 level_shifter
VTL4 TS4 0 PWL(0.000u {0} 6.100u {0} 6.105u {vddl} 10.150u {vddl} 10.155u {0} 12.750u {0} 12.755u {vddl} 16.800u {vddl} 16.805u {0} 19.400u {0} 19.405u {vddl} 23.450u {vddl} 23.455u {0} 26.050u {0} 26.055u {vddl} 30.100u {vddl} 30.105u {0} 32.700u {0} 32.705u {vddl} 36.750u {vddl} 36.755u {0} 39.350u {0} 39.355u {vddl} 43.400u {vddl} 43.405u {0} 46.000u {0} 46.005u {vddl})
RTL4 TS4 TD4 1k
XBT4 TL4 TD4 VDDD 0 sg13g2_buf_1
XLT4 VDDA VDDD 0 TL4 TH4 THB4 level_shifter
VTL5 TS5 0 PWL(0.000u {0} 6.250u {0} 6.255u {vddl} 10.150u {vddl} 10.155u {0} 12.900u {0} 12.905u {vddl} 16.800u {vddl} 16.805u {0} 19.550u {0} 19.555u {vddl} 23.450u {vddl} 23.455u {0} 26.200u {0} 26.205u {vddl} 30.100u {vddl} 30.105u {0} 32.850u {0} 32.855u {vddl} 36.750u {vddl} 36.755u {0} 39.500u {0} 39.505u {vddl} 43.400u {vddl} 43.405u {0} 46.150u {0} 46.155u {vddl})
RTL5 TS5 TD5 1k
XBT5 TL5 TD5 VDDD 0 sg13g2_buf_1
XLT5 VDDA VDDD 0 TL5 TH5 THB5 level_shifter
VTL6 TS6 0 PWL(0.000u {0} 6.400u {0} 6.405u {vddl} 10.150u {vddl} 10.155u {0} 13.050u {0} 13.055u {vddl} 16.800u {vddl} 16.805u {0} 19.700u {0} 19.705u {vddl} 23.450u {vddl} 23.455u {0} 26.350u {0} 26.355u {vddl} 30.100u {vddl} 30.105u {0} 33.000u {0} 33.005u {vddl} 36.750u {vddl} 36.755u {0} 39.650u {0} 39.655u {vddl} 43.400u {vddl} 43.405u {0} 46.300u {0} 46.305u {vddl})
RTL6 TS6 TD6 1k
XBT6 TL6 TD6 VDDD 0 sg13g2_buf_1
XLT6 VDDA VDDD 0 TL6 TH6 THB6 level_shifter
VTL7 TS7 0 PWL(0.000u {0} 6.550u {0} 6.555u {vddl} 10.150u {vddl} 10.155u {0} 13.200u {0} 13.205u {vddl} 16.800u {vddl} 16.805u {0} 19.850u {0} 19.855u {vddl} 23.450u {vddl} 23.455u {0} 26.500u {0} 26.505u {vddl} 30.100u {vddl} 30.105u {0} 33.150u {0} 33.155u {vddl} 36.750u {vddl} 36.755u {0} 39.800u {0} 39.805u {vddl} 43.400u {vddl} 43.405u {0} 46.450u {0} 46.455u {vddl})
RTL7 TS7 TD7 1k
XBT7 TL7 TD7 VDDD 0 sg13g2_buf_1
XLT7 VDDA VDDD 0 TL7 TH7 THB7 level_shifter
VTL8 TS8 0 PWL(0.000u {0} 6.700u {0} 6.705u {vddl} 10.150u {vddl} 10.155u {0} 13.350u {0} 13.355u {vddl} 16.800u {vddl} 16.805u {0} 20.000u {0} 20.005u {vddl} 23.450u {vddl} 23.455u {0} 26.650u {0} 26.655u {vddl} 30.100u {vddl} 30.105u {0} 33.300u {0} 33.305u {vddl} 36.750u {vddl} 36.755u {0} 39.950u {0} 39.955u {vddl} 43.400u {vddl} 43.405u {0} 46.600u {0} 46.605u {vddl})
RTL8 TS8 TD8 1k
XBT8 TL8 TD8 VDDD 0 sg13g2_buf_1
XLT8 VDDA VDDD 0 TL8 TH8 THB8 level_shifter
VTL9 TS9 0 PWL(0.000u {0} 6.850u {0} 6.855u {vddl} 10.150u {vddl} 10.155u {0} 13.500u {0} 13.505u {vddl} 16.800u {vddl} 16.805u {0} 20.150u {0} 20.155u {vddl} 23.450u {vddl} 23.455u {0} 26.800u {0} 26.805u {vddl} 30.100u {vddl} 30.105u {0} 33.450u {0} 33.455u {vddl} 36.750u {vddl} 36.755u {0} 40.100u {0} 40.105u {vddl} 43.400u {vddl} 43.405u {0} 46.750u {0} 46.755u {vddl})
RTL9 TS9 TD9 1k
XBT9 TL9 TD9 VDDD 0 sg13g2_buf_1
XLT9 VDDA VDDD 0 TL9 TH9 THB9 level_shifter
VTL10 TS10 0 PWL(0.000u {0} 7.000u {0} 7.005u {vddl} 10.150u {vddl} 10.155u {0} 13.650u {0} 13.655u {vddl} 16.800u {vddl} 16.805u {0} 20.300u {0} 20.305u {vddl} 23.450u {vddl} 23.455u {0} 26.950u {0} 26.955u {vddl} 30.100u {vddl} 30.105u {0} 33.600u {0} 33.605u {vddl} 36.750u {vddl} 36.755u {0} 40.250u {0} 40.255u {vddl} 43.400u {vddl} 43.405u {0} 46.900u {0} 46.905u {vddl})
RTL10 TS10 TD10 1k
XBT10 TL10 TD10 VDDD 0 sg13g2_buf_1
XLT10 VDDA VDDD 0 TL10 TH10 THB10 level_shifter
VTL11 TS11 0 PWL(0.000u {0} 7.150u {0} 7.155u {vddl} 10.150u {vddl} 10.155u {0} 13.800u {0} 13.805u {vddl} 16.800u {vddl} 16.805u {0} 20.450u {0} 20.455u {vddl} 23.450u {vddl} 23.455u {0} 27.100u {0} 27.105u {vddl} 30.100u {vddl} 30.105u {0} 33.750u {0} 33.755u {vddl} 36.750u {vddl} 36.755u {0} 40.400u {0} 40.405u {vddl} 43.400u {vddl} 43.405u {0} 47.050u {0} 47.055u {vddl})
RTL11 TS11 TD11 1k
XBT11 TL11 TD11 VDDD 0 sg13g2_buf_1
XLT11 VDDA VDDD 0 TL11 TH11 THB11 level_shifter
VTL12 TS12 0 PWL(0.000u {0} 7.300u {0} 7.305u {vddl} 10.150u {vddl} 10.155u {0} 13.950u {0} 13.955u {vddl} 16.800u {vddl} 16.805u {0} 20.600u {0} 20.605u {vddl} 23.450u {vddl} 23.455u {0} 27.250u {0} 27.255u {vddl} 30.100u {vddl} 30.105u {0} 33.900u {0} 33.905u {vddl} 36.750u {vddl} 36.755u {0} 40.550u {0} 40.555u {vddl} 43.400u {vddl} 43.405u {0} 47.200u {0} 47.205u {vddl})
RTL12 TS12 TD12 1k
XBT12 TL12 TD12 VDDD 0 sg13g2_buf_1
XLT12 VDDA VDDD 0 TL12 TH12 THB12 level_shifter
VTL13 TS13 0 PWL(0.000u {0} 7.450u {0} 7.455u {vddl} 10.150u {vddl} 10.155u {0} 14.100u {0} 14.105u {vddl} 16.800u {vddl} 16.805u {0} 20.750u {0} 20.755u {vddl} 23.450u {vddl} 23.455u {0} 27.400u {0} 27.405u {vddl} 30.100u {vddl} 30.105u {0} 34.050u {0} 34.055u {vddl} 36.750u {vddl} 36.755u {0} 40.700u {0} 40.705u {vddl} 43.400u {vddl} 43.405u {0} 47.350u {0} 47.355u {vddl})
RTL13 TS13 TD13 1k
XBT13 TL13 TD13 VDDD 0 sg13g2_buf_1
XLT13 VDDA VDDD 0 TL13 TH13 THB13 level_shifter
VTL14 TS14 0 PWL(0.000u {0} 7.600u {0} 7.605u {vddl} 10.150u {vddl} 10.155u {0} 14.250u {0} 14.255u {vddl} 16.800u {vddl} 16.805u {0} 20.900u {0} 20.905u {vddl} 23.450u {vddl} 23.455u {0} 27.550u {0} 27.555u {vddl} 30.100u {vddl} 30.105u {0} 34.200u {0} 34.205u {vddl} 36.750u {vddl} 36.755u {0} 40.850u {0} 40.855u {vddl} 43.400u {vddl} 43.405u {0} 47.500u {0} 47.505u {vddl})
RTL14 TS14 TD14 1k
XBT14 TL14 TD14 VDDD 0 sg13g2_buf_1
XLT14 VDDA VDDD 0 TL14 TH14 THB14 level_shifter
VTL15 TS15 0 PWL(0.000u {0} 7.750u {0} 7.755u {vddl} 10.150u {vddl} 10.155u {0} 14.400u {0} 14.405u {vddl} 16.800u {vddl} 16.805u {0} 21.050u {0} 21.055u {vddl} 23.450u {vddl} 23.455u {0} 27.700u {0} 27.705u {vddl} 30.100u {vddl} 30.105u {0} 34.350u {0} 34.355u {vddl} 36.750u {vddl} 36.755u {0} 41.000u {0} 41.005u {vddl} 43.400u {vddl} 43.405u {0} 47.650u {0} 47.655u {vddl})
RTL15 TS15 TD15 1k
XBT15 TL15 TD15 VDDD 0 sg13g2_buf_1
XLT15 VDDA VDDD 0 TL15 TH15 THB15 level_shifter
VTL16 TS16 0 PWL(0.000u {0} 7.900u {0} 7.905u {vddl} 10.150u {vddl} 10.155u {0} 14.550u {0} 14.555u {vddl} 16.800u {vddl} 16.805u {0} 21.200u {0} 21.205u {vddl} 23.450u {vddl} 23.455u {0} 27.850u {0} 27.855u {vddl} 30.100u {vddl} 30.105u {0} 34.500u {0} 34.505u {vddl} 36.750u {vddl} 36.755u {0} 41.150u {0} 41.155u {vddl} 43.400u {vddl} 43.405u {0} 47.800u {0} 47.805u {vddl})
RTL16 TS16 TD16 1k
XBT16 TL16 TD16 VDDD 0 sg13g2_buf_1
XLT16 VDDA VDDD 0 TL16 TH16 THB16 level_shifter
VTL17 TS17 0 PWL(0.000u {0} 8.050u {0} 8.055u {vddl} 10.150u {vddl} 10.155u {0} 14.700u {0} 14.705u {vddl} 16.800u {vddl} 16.805u {0} 21.350u {0} 21.355u {vddl} 23.450u {vddl} 23.455u {0} 28.000u {0} 28.005u {vddl} 30.100u {vddl} 30.105u {0} 34.650u {0} 34.655u {vddl} 36.750u {vddl} 36.755u {0} 41.300u {0} 41.305u {vddl} 43.400u {vddl} 43.405u {0} 47.950u {0} 47.955u {vddl})
RTL17 TS17 TD17 1k
XBT17 TL17 TD17 VDDD 0 sg13g2_buf_1
XLT17 VDDA VDDD 0 TL17 TH17 THB17 level_shifter
VTL18 TS18 0 PWL(0.000u {0} 8.200u {0} 8.205u {vddl} 10.150u {vddl} 10.155u {0} 14.850u {0} 14.855u {vddl} 16.800u {vddl} 16.805u {0} 21.500u {0} 21.505u {vddl} 23.450u {vddl} 23.455u {0} 28.150u {0} 28.155u {vddl} 30.100u {vddl} 30.105u {0} 34.800u {0} 34.805u {vddl} 36.750u {vddl} 36.755u {0} 41.450u {0} 41.455u {vddl} 43.400u {vddl} 43.405u {0} 48.100u {0} 48.105u {vddl})
RTL18 TS18 TD18 1k
XBT18 TL18 TD18 VDDD 0 sg13g2_buf_1
XLT18 VDDA VDDD 0 TL18 TH18 THB18 level_shifter
VTL19 TS19 0 PWL(0.000u {0} 8.350u {0} 8.355u {vddl} 10.150u {vddl} 10.155u {0} 15.000u {0} 15.005u {vddl} 16.800u {vddl} 16.805u {0} 21.650u {0} 21.655u {vddl} 23.450u {vddl} 23.455u {0} 28.300u {0} 28.305u {vddl} 30.100u {vddl} 30.105u {0} 34.950u {0} 34.955u {vddl} 36.750u {vddl} 36.755u {0} 41.600u {0} 41.605u {vddl} 43.400u {vddl} 43.405u {0} 48.250u {0} 48.255u {vddl})
RTL19 TS19 TD19 1k
XBT19 TL19 TD19 VDDD 0 sg13g2_buf_1
XLT19 VDDA VDDD 0 TL19 TH19 THB19 level_shifter
VTL20 TS20 0 PWL(0.000u {0} 8.500u {0} 8.505u {vddl} 10.150u {vddl} 10.155u {0} 15.150u {0} 15.155u {vddl} 16.800u {vddl} 16.805u {0} 21.800u {0} 21.805u {vddl} 23.450u {vddl} 23.455u {0} 28.450u {0} 28.455u {vddl} 30.100u {vddl} 30.105u {0} 35.100u {0} 35.105u {vddl} 36.750u {vddl} 36.755u {0} 41.750u {0} 41.755u {vddl} 43.400u {vddl} 43.405u {0} 48.400u {0} 48.405u {vddl})
RTL20 TS20 TD20 1k
XBT20 TL20 TD20 VDDD 0 sg13g2_buf_1
XLT20 VDDA VDDD 0 TL20 TH20 THB20 level_shifter
VTL21 TS21 0 PWL(0.000u {0} 8.650u {0} 8.655u {vddl} 10.150u {vddl} 10.155u {0} 15.300u {0} 15.305u {vddl} 16.800u {vddl} 16.805u {0} 21.950u {0} 21.955u {vddl} 23.450u {vddl} 23.455u {0} 28.600u {0} 28.605u {vddl} 30.100u {vddl} 30.105u {0} 35.250u {0} 35.255u {vddl} 36.750u {vddl} 36.755u {0} 41.900u {0} 41.905u {vddl} 43.400u {vddl} 43.405u {0} 48.550u {0} 48.555u {vddl})
RTL21 TS21 TD21 1k
XBT21 TL21 TD21 VDDD 0 sg13g2_buf_1
XLT21 VDDA VDDD 0 TL21 TH21 THB21 level_shifter
VTL22 TS22 0 PWL(0.000u {0} 8.800u {0} 8.805u {vddl} 10.150u {vddl} 10.155u {0} 15.450u {0} 15.455u {vddl} 16.800u {vddl} 16.805u {0} 22.100u {0} 22.105u {vddl} 23.450u {vddl} 23.455u {0} 28.750u {0} 28.755u {vddl} 30.100u {vddl} 30.105u {0} 35.400u {0} 35.405u {vddl} 36.750u {vddl} 36.755u {0} 42.050u {0} 42.055u {vddl} 43.400u {vddl} 43.405u {0} 48.700u {0} 48.705u {vddl})
RTL22 TS22 TD22 1k
XBT22 TL22 TD22 VDDD 0 sg13g2_buf_1
XLT22 VDDA VDDD 0 TL22 TH22 THB22 level_shifter
VTL23 TS23 0 PWL(0.000u {0} 8.950u {0} 8.955u {vddl} 10.150u {vddl} 10.155u {0} 15.600u {0} 15.605u {vddl} 16.800u {vddl} 16.805u {0} 22.250u {0} 22.255u {vddl} 23.450u {vddl} 23.455u {0} 28.900u {0} 28.905u {vddl} 30.100u {vddl} 30.105u {0} 35.550u {0} 35.555u {vddl} 36.750u {vddl} 36.755u {0} 42.200u {0} 42.205u {vddl} 43.400u {vddl} 43.405u {0} 48.850u {0} 48.855u {vddl})
RTL23 TS23 TD23 1k
XBT23 TL23 TD23 VDDD 0 sg13g2_buf_1
XLT23 VDDA VDDD 0 TL23 TH23 THB23 level_shifter
VTL24 TS24 0 PWL(0.000u {0} 9.100u {0} 9.105u {vddl} 10.150u {vddl} 10.155u {0} 15.750u {0} 15.755u {vddl} 16.800u {vddl} 16.805u {0} 22.400u {0} 22.405u {vddl} 23.450u {vddl} 23.455u {0} 29.050u {0} 29.055u {vddl} 30.100u {vddl} 30.105u {0} 35.700u {0} 35.705u {vddl} 36.750u {vddl} 36.755u {0} 42.350u {0} 42.355u {vddl} 43.400u {vddl} 43.405u {0} 49.000u {0} 49.005u {vddl})
RTL24 TS24 TD24 1k
XBT24 TL24 TD24 VDDD 0 sg13g2_buf_1
XLT24 VDDA VDDD 0 TL24 TH24 THB24 level_shifter
VTL25 TS25 0 PWL(0.000u {0} 9.250u {0} 9.255u {vddl} 10.150u {vddl} 10.155u {0} 15.900u {0} 15.905u {vddl} 16.800u {vddl} 16.805u {0} 22.550u {0} 22.555u {vddl} 23.450u {vddl} 23.455u {0} 29.200u {0} 29.205u {vddl} 30.100u {vddl} 30.105u {0} 35.850u {0} 35.855u {vddl} 36.750u {vddl} 36.755u {0} 42.500u {0} 42.505u {vddl} 43.400u {vddl} 43.405u {0} 49.150u {0} 49.155u {vddl})
RTL25 TS25 TD25 1k
XBT25 TL25 TD25 VDDD 0 sg13g2_buf_1
XLT25 VDDA VDDD 0 TL25 TH25 THB25 level_shifter
VTL26 TS26 0 PWL(0.000u {0} 9.400u {0} 9.405u {vddl} 10.150u {vddl} 10.155u {0} 16.050u {0} 16.055u {vddl} 16.800u {vddl} 16.805u {0} 22.700u {0} 22.705u {vddl} 23.450u {vddl} 23.455u {0} 29.350u {0} 29.355u {vddl} 30.100u {vddl} 30.105u {0} 36.000u {0} 36.005u {vddl} 36.750u {vddl} 36.755u {0} 42.650u {0} 42.655u {vddl} 43.400u {vddl} 43.405u {0} 49.300u {0} 49.305u {vddl})
RTL26 TS26 TD26 1k
XBT26 TL26 TD26 VDDD 0 sg13g2_buf_1
XLT26 VDDA VDDD 0 TL26 TH26 THB26 level_shifter
VTL27 TS27 0 PWL(0.000u {0} 9.550u {0} 9.555u {vddl} 10.150u {vddl} 10.155u {0} 16.200u {0} 16.205u {vddl} 16.800u {vddl} 16.805u {0} 22.850u {0} 22.855u {vddl} 23.450u {vddl} 23.455u {0} 29.500u {0} 29.505u {vddl} 30.100u {vddl} 30.105u {0} 36.150u {0} 36.155u {vddl} 36.750u {vddl} 36.755u {0} 42.800u {0} 42.805u {vddl} 43.400u {vddl} 43.405u {0} 49.450u {0} 49.455u {vddl})
RTL27 TS27 TD27 1k
XBT27 TL27 TD27 VDDD 0 sg13g2_buf_1
XLT27 VDDA VDDD 0 TL27 TH27 THB27 level_shifter
VTL28 TS28 0 PWL(0.000u {0} 9.700u {0} 9.705u {vddl} 10.150u {vddl} 10.155u {0} 16.350u {0} 16.355u {vddl} 16.800u {vddl} 16.805u {0} 23.000u {0} 23.005u {vddl} 23.450u {vddl} 23.455u {0} 29.650u {0} 29.655u {vddl} 30.100u {vddl} 30.105u {0} 36.300u {0} 36.305u {vddl} 36.750u {vddl} 36.755u {0} 42.950u {0} 42.955u {vddl} 43.400u {vddl} 43.405u {0} 49.600u {0} 49.605u {vddl})
RTL28 TS28 TD28 1k
XBT28 TL28 TD28 VDDD 0 sg13g2_buf_1
XLT28 VDDA VDDD 0 TL28 TH28 THB28 level_shifter
VTL29 TS29 0 PWL(0.000u {0} 9.850u {0} 9.855u {vddl} 10.150u {vddl} 10.155u {0} 16.500u {0} 16.505u {vddl} 16.800u {vddl} 16.805u {0} 23.150u {0} 23.155u {vddl} 23.450u {vddl} 23.455u {0} 29.800u {0} 29.805u {vddl} 30.100u {vddl} 30.105u {0} 36.450u {0} 36.455u {vddl} 36.750u {vddl} 36.755u {0} 43.100u {0} 43.105u {vddl} 43.400u {vddl} 43.405u {0} 49.750u {0} 49.755u {vddl})
RTL29 TS29 TD29 1k
XBT29 TL29 TD29 VDDD 0 sg13g2_buf_1
XLT29 VDDA VDDD 0 TL29 TH29 THB29 level_shifter
VTL30 TS30 0 PWL(0.000u {0} 10.000u {0} 10.005u {vddl} 10.150u {vddl} 10.155u {0} 16.650u {0} 16.655u {vddl} 16.800u {vddl} 16.805u {0} 23.300u {0} 23.305u {vddl} 23.450u {vddl} 23.455u {0} 29.950u {0} 29.955u {vddl} 30.100u {vddl} 30.105u {0} 36.600u {0} 36.605u {vddl} 36.750u {vddl} 36.755u {0} 43.250u {0} 43.255u {vddl} 43.400u {vddl} 43.405u {0} 49.900u {0} 49.905u {vddl})
RTL30 TS30 TD30 1k
XBT30 TL30 TD30 VDDD 0 sg13g2_buf_1
XLT30 VDDA VDDD 0 TL30 TH30 THB30 level_shifter

* Reference, range mirror and array
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XDAC VDDA 0 EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Load the amplifier bias outputs with their receiving diodes
XDA IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Add wire loads between blocks
CWIREF IREF 0 30f
CWEL EL 0 150f

.include cells/dac.spice

.control
set num_threads=1
save i(VIEL)
echo "dac_lin: transient to 50.0 us"
tran 2n 50.050u 0 50n

* sample each code at the end of its stretch

* put the current on a uniform 2 ns grid and read each sample by index
* A transient that stopped early leaves its last samples missing.
linearize i(VIEL)

* note whether the transient reached its end
* linearize opens a new plot, so this is read from the uniform grid
let finish = vecmax(time)
let times = vector(224)
let times[0] = 5.480e-6
let times[1] = 5.630e-6
let times[2] = 5.780e-6
let times[3] = 5.930e-6
let times[4] = 6.080e-6
let times[5] = 6.230e-6
let times[6] = 6.380e-6
let times[7] = 6.530e-6
let times[8] = 6.680e-6
let times[9] = 6.830e-6
let times[10] = 6.980e-6
let times[11] = 7.130e-6
let times[12] = 7.280e-6
let times[13] = 7.430e-6
let times[14] = 7.580e-6
let times[15] = 7.730e-6
let times[16] = 7.880e-6
let times[17] = 8.030e-6
let times[18] = 8.180e-6
let times[19] = 8.330e-6
let times[20] = 8.480e-6
let times[21] = 8.630e-6
let times[22] = 8.780e-6
let times[23] = 8.930e-6
let times[24] = 9.080e-6
let times[25] = 9.230e-6
let times[26] = 9.380e-6
let times[27] = 9.530e-6
let times[28] = 9.680e-6
let times[29] = 9.830e-6
let times[30] = 9.980e-6
let times[31] = 10.130e-6
let times[32] = 12.130e-6
let times[33] = 12.280e-6
let times[34] = 12.430e-6
let times[35] = 12.580e-6
let times[36] = 12.730e-6
let times[37] = 12.880e-6
let times[38] = 13.030e-6
let times[39] = 13.180e-6
let times[40] = 13.330e-6
let times[41] = 13.480e-6
let times[42] = 13.630e-6
let times[43] = 13.780e-6
let times[44] = 13.930e-6
let times[45] = 14.080e-6
let times[46] = 14.230e-6
let times[47] = 14.380e-6
let times[48] = 14.530e-6
let times[49] = 14.680e-6
let times[50] = 14.830e-6
let times[51] = 14.980e-6
let times[52] = 15.130e-6
let times[53] = 15.280e-6
let times[54] = 15.430e-6
let times[55] = 15.580e-6
let times[56] = 15.730e-6
let times[57] = 15.880e-6
let times[58] = 16.030e-6
let times[59] = 16.180e-6
let times[60] = 16.330e-6
let times[61] = 16.480e-6
let times[62] = 16.630e-6
let times[63] = 16.780e-6
let times[64] = 18.780e-6
let times[65] = 18.930e-6
let times[66] = 19.080e-6
let times[67] = 19.230e-6
let times[68] = 19.380e-6
let times[69] = 19.530e-6
let times[70] = 19.680e-6
let times[71] = 19.830e-6
let times[72] = 19.980e-6
let times[73] = 20.130e-6
let times[74] = 20.280e-6
let times[75] = 20.430e-6
let times[76] = 20.580e-6
let times[77] = 20.730e-6
let times[78] = 20.880e-6
let times[79] = 21.030e-6
let times[80] = 21.180e-6
let times[81] = 21.330e-6
let times[82] = 21.480e-6
let times[83] = 21.630e-6
let times[84] = 21.780e-6
let times[85] = 21.930e-6
let times[86] = 22.080e-6
let times[87] = 22.230e-6
let times[88] = 22.380e-6
let times[89] = 22.530e-6
let times[90] = 22.680e-6
let times[91] = 22.830e-6
let times[92] = 22.980e-6
let times[93] = 23.130e-6
let times[94] = 23.280e-6
let times[95] = 23.430e-6
let times[96] = 25.430e-6
let times[97] = 25.580e-6
let times[98] = 25.730e-6
let times[99] = 25.880e-6
let times[100] = 26.030e-6
let times[101] = 26.180e-6
let times[102] = 26.330e-6
let times[103] = 26.480e-6
let times[104] = 26.630e-6
let times[105] = 26.780e-6
let times[106] = 26.930e-6
let times[107] = 27.080e-6
let times[108] = 27.230e-6
let times[109] = 27.380e-6
let times[110] = 27.530e-6
let times[111] = 27.680e-6
let times[112] = 27.830e-6
let times[113] = 27.980e-6
let times[114] = 28.130e-6
let times[115] = 28.280e-6
let times[116] = 28.430e-6
let times[117] = 28.580e-6
let times[118] = 28.730e-6
let times[119] = 28.880e-6
let times[120] = 29.030e-6
let times[121] = 29.180e-6
let times[122] = 29.330e-6
let times[123] = 29.480e-6
let times[124] = 29.630e-6
let times[125] = 29.780e-6
let times[126] = 29.930e-6
let times[127] = 30.080e-6
let times[128] = 32.080e-6
let times[129] = 32.230e-6
let times[130] = 32.380e-6
let times[131] = 32.530e-6
let times[132] = 32.680e-6
let times[133] = 32.830e-6
let times[134] = 32.980e-6
let times[135] = 33.130e-6
let times[136] = 33.280e-6
let times[137] = 33.430e-6
let times[138] = 33.580e-6
let times[139] = 33.730e-6
let times[140] = 33.880e-6
let times[141] = 34.030e-6
let times[142] = 34.180e-6
let times[143] = 34.330e-6
let times[144] = 34.480e-6
let times[145] = 34.630e-6
let times[146] = 34.780e-6
let times[147] = 34.930e-6
let times[148] = 35.080e-6
let times[149] = 35.230e-6
let times[150] = 35.380e-6
let times[151] = 35.530e-6
let times[152] = 35.680e-6
let times[153] = 35.830e-6
let times[154] = 35.980e-6
let times[155] = 36.130e-6
let times[156] = 36.280e-6
let times[157] = 36.430e-6
let times[158] = 36.580e-6
let times[159] = 36.730e-6
let times[160] = 38.730e-6
let times[161] = 38.880e-6
let times[162] = 39.030e-6
let times[163] = 39.180e-6
let times[164] = 39.330e-6
let times[165] = 39.480e-6
let times[166] = 39.630e-6
let times[167] = 39.780e-6
let times[168] = 39.930e-6
let times[169] = 40.080e-6
let times[170] = 40.230e-6
let times[171] = 40.380e-6
let times[172] = 40.530e-6
let times[173] = 40.680e-6
let times[174] = 40.830e-6
let times[175] = 40.980e-6
let times[176] = 41.130e-6
let times[177] = 41.280e-6
let times[178] = 41.430e-6
let times[179] = 41.580e-6
let times[180] = 41.730e-6
let times[181] = 41.880e-6
let times[182] = 42.030e-6
let times[183] = 42.180e-6
let times[184] = 42.330e-6
let times[185] = 42.480e-6
let times[186] = 42.630e-6
let times[187] = 42.780e-6
let times[188] = 42.930e-6
let times[189] = 43.080e-6
let times[190] = 43.230e-6
let times[191] = 43.380e-6
let times[192] = 45.380e-6
let times[193] = 45.530e-6
let times[194] = 45.680e-6
let times[195] = 45.830e-6
let times[196] = 45.980e-6
let times[197] = 46.130e-6
let times[198] = 46.280e-6
let times[199] = 46.430e-6
let times[200] = 46.580e-6
let times[201] = 46.730e-6
let times[202] = 46.880e-6
let times[203] = 47.030e-6
let times[204] = 47.180e-6
let times[205] = 47.330e-6
let times[206] = 47.480e-6
let times[207] = 47.630e-6
let times[208] = 47.780e-6
let times[209] = 47.930e-6
let times[210] = 48.080e-6
let times[211] = 48.230e-6
let times[212] = 48.380e-6
let times[213] = 48.530e-6
let times[214] = 48.680e-6
let times[215] = 48.830e-6
let times[216] = 48.980e-6
let times[217] = 49.130e-6
let times[218] = 49.280e-6
let times[219] = 49.430e-6
let times[220] = 49.580e-6
let times[221] = 49.730e-6
let times[222] = 49.880e-6
let times[223] = 50.030e-6
let current = vector(224)
let missing = 0
let points = length(time)
let k = 0
while k lt 224
  let index = floor(times[k] / 2e-9 + 0.5)
  if index lt points - 1
    let current[k] = i(VIEL)[index]
  else
    let missing = missing + 1
  end
  let k = k + 1
end
echo "dac_lin: sampled 224 codes"

* reduce each range against its own end-point line
let lsb = vector(8)
let dnl_worst = 0
let step_least = 1e9
let inl_worst = 0
let zero_worst = 0
let ratio_worst = 0
let r = 1
while r lt 8
  let base = (r - 1) * 32
  let lsb[r] = (current[base + 31] - current[base]) / 31
  let c = 1
  while c lt 32
    let step = (current[base + c] - current[base + c - 1]) / lsb[r]
    if abs(step - 1) gt dnl_worst
      let dnl_worst = abs(step - 1)
    end
    if step lt step_least
      let step_least = step
    end
    let inl = (current[base + c] - current[base] - c * lsb[r]) / lsb[r]
    if abs(inl) gt inl_worst
      let inl_worst = abs(inl)
    end
    let c = c + 1
  end
  let zero = current[base + 16] / lsb[r]
  if abs(zero) gt abs(zero_worst)
    let zero_worst = zero
  end
  if r gt 1
    let ratio = abs(lsb[r] / (r * lsb[1]) - 1) * 100
    if ratio gt ratio_worst
      let ratio_worst = ratio
    end
  end
  let r = r + 1
end

* print only figures from a complete, rising transfer
let lsb1 = lsb[1] * 1e6
let lsb_least = lsb[1]
let r = 2
while r lt 8
  if lsb[r] lt lsb_least
    let lsb_least = lsb[r]
  end
  let r = r + 1
end
if missing eq 0
  if lsb_least gt 0
    echo "dnl_lsb = $&dnl_worst"
    echo "min_step_lsb = $&step_least"
    echo "inl_lsb = $&inl_worst"
    echo "lsb_range1_ua = $&lsb1"
    echo "range_ratio_err_pct = $&ratio_worst"
    echo "zero_code_lsb = $&zero_worst"
  else
    echo "dac_lin: an LSB is not positive, nothing printed"
  end
else
  echo "dac_lin: $&missing samples missing, nothing printed"
end
.endc

.end

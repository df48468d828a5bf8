* Skomon lean fixture, the analog core with its lines driven at VDDA

.include benches/bench_supplies.spice

* Analog core less the buffer
* The core is the first device after the sampling capacitor, as in the whole chain,
* so a mismatch sample draws the same values for it in both benches. The deck loads
* AOUT and IBBUF with the buffer, or with its bias diode alone.
XCORE VDDA 0 VREF EL CE AOUT IBBUF PDA PDAB RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ skomon_electrode

.include cells/skomon_core.spice

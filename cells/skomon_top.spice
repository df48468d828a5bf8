* Skomon top level

.subckt skomon_top VDDA VDDD VSS VREF EL CE OUT ABORT PDL RNGL0 RNGL1 RNGL2
+ THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30

* Analog core
* It comes first, so that a mismatch sample draws its devices exactly as the lean
* balance bench does, which holds the core alone.
XCORE VDDA VSS VREF EL CE OUT PD PDB RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ skomon_core

* Level shifters
* The ordinary PD shifter holds the host's last PD when VDDD drops, while the
* fail-safe one forces PD, so the supervisor can tell the two apart.
XLSPD VDDA VDDD VSS PDL PDF PDFB level_shifter_pd
XLSPH VDDA VDDD VSS PDL PDH PDHB level_shifter
XLSR0 VDDA VDDD VSS RNGL0 RNG0 RNG0B level_shifter
XLSR1 VDDA VDDD VSS RNGL1 RNG1 RNG1B level_shifter
XLSR2 VDDA VDDD VSS RNGL2 RNG2 RNG2B level_shifter
XLST0 VDDA VDDD VSS THL0 TH0 THB0 level_shifter
XLST1 VDDA VDDD VSS THL1 TH1 THB1 level_shifter
XLST2 VDDA VDDD VSS THL2 TH2 THB2 level_shifter
XLST3 VDDA VDDD VSS THL3 TH3 THB3 level_shifter
XLST4 VDDA VDDD VSS THL4 TH4 THB4 level_shifter
XLST5 VDDA VDDD VSS THL5 TH5 THB5 level_shifter
XLST6 VDDA VDDD VSS THL6 TH6 THB6 level_shifter
XLST7 VDDA VDDD VSS THL7 TH7 THB7 level_shifter
XLST8 VDDA VDDD VSS THL8 TH8 THB8 level_shifter
XLST9 VDDA VDDD VSS THL9 TH9 THB9 level_shifter
XLST10 VDDA VDDD VSS THL10 TH10 THB10 level_shifter
XLST11 VDDA VDDD VSS THL11 TH11 THB11 level_shifter
XLST12 VDDA VDDD VSS THL12 TH12 THB12 level_shifter
XLST13 VDDA VDDD VSS THL13 TH13 THB13 level_shifter
XLST14 VDDA VDDD VSS THL14 TH14 THB14 level_shifter
XLST15 VDDA VDDD VSS THL15 TH15 THB15 level_shifter
XLST16 VDDA VDDD VSS THL16 TH16 THB16 level_shifter
XLST17 VDDA VDDD VSS THL17 TH17 THB17 level_shifter
XLST18 VDDA VDDD VSS THL18 TH18 THB18 level_shifter
XLST19 VDDA VDDD VSS THL19 TH19 THB19 level_shifter
XLST20 VDDA VDDD VSS THL20 TH20 THB20 level_shifter
XLST21 VDDA VDDD VSS THL21 TH21 THB21 level_shifter
XLST22 VDDA VDDD VSS THL22 TH22 THB22 level_shifter
XLST23 VDDA VDDD VSS THL23 TH23 THB23 level_shifter
XLST24 VDDA VDDD VSS THL24 TH24 THB24 level_shifter
XLST25 VDDA VDDD VSS THL25 TH25 THB25 level_shifter
XLST26 VDDA VDDD VSS THL26 TH26 THB26 level_shifter
XLST27 VDDA VDDD VSS THL27 TH27 THB27 level_shifter
XLST28 VDDA VDDD VSS THL28 TH28 THB28 level_shifter
XLST29 VDDA VDDD VSS THL29 TH29 THB29 level_shifter
XLST30 VDDA VDDD VSS THL30 TH30 THB30 level_shifter

* Supervisor
* The clock-loss input is tied low until the watchdog is added.
XSUP VDDA VDDD VSS VREF PDF PDH PDHB VSS PD PDB ABORT supervisor
.ends skomon_top

.include cells/skomon_core.spice

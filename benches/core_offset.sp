Skomon DAC core offset, net electrode current at code 16

* Feed the supply and the reference current
VVDDA VDDA 0 {vdd}
IIREF VDDA IREF 4u
RIREF VDDA IREF 100Meg

* Hold the reference diode's drain below IREF with the kit resistor of the bias leaf
XRBIAS IREF RG 0 rhigh w=1u l=46u

* Turn range branch 0 on and the others off
RC0 IREF C0 10k
RC1 C1 0 10k
RC2 C2 0 10k

* Take the master current from the range mirror output
VIM GP IM 0

* Set the cascode gates near the levels of the bias leaf
VVCPS VCPS 0 {vdd-1.1}
RVCP VCPS VCP 10k
VVCNS VCNS 0 0.93
RVCN VCNS VCN 10k

* Hold the electrode at mid-supply and take its current
VELS ELS 0 1.5
RELS ELS ELM 10
VIEL EL ELM 0

* Set code 16 on the control lines
VON ON 0 {vdd}
VOFF OFF 0 0
RTH0 ON TH0 1k
RTHB0 OFF THB0 1k
RTH1 ON TH1 1k
RTHB1 OFF THB1 1k
RTH2 ON TH2 1k
RTHB2 OFF THB2 1k
RTH3 ON TH3 1k
RTHB3 OFF THB3 1k
RTH4 ON TH4 1k
RTHB4 OFF THB4 1k
RTH5 ON TH5 1k
RTHB5 OFF THB5 1k
RTH6 ON TH6 1k
RTHB6 OFF THB6 1k
RTH7 ON TH7 1k
RTHB7 OFF THB7 1k
RTH8 ON TH8 1k
RTHB8 OFF THB8 1k
RTH9 ON TH9 1k
RTHB9 OFF THB9 1k
RTH10 ON TH10 1k
RTHB10 OFF THB10 1k
RTH11 ON TH11 1k
RTHB11 OFF THB11 1k
RTH12 ON TH12 1k
RTHB12 OFF THB12 1k
RTH13 ON TH13 1k
RTHB13 OFF THB13 1k
RTH14 ON TH14 1k
RTHB14 OFF THB14 1k
RTH15 ON TH15 1k
RTHB15 OFF THB15 1k
RTH16 OFF TH16 1k
RTHB16 ON THB16 1k
RTH17 OFF TH17 1k
RTHB17 ON THB17 1k
RTH18 OFF TH18 1k
RTHB18 ON THB18 1k
RTH19 OFF TH19 1k
RTHB19 ON THB19 1k
RTH20 OFF TH20 1k
RTHB20 ON THB20 1k
RTH21 OFF TH21 1k
RTHB21 ON THB21 1k
RTH22 OFF TH22 1k
RTHB22 ON THB22 1k
RTH23 OFF TH23 1k
RTHB23 ON THB23 1k
RTH24 OFF TH24 1k
RTHB24 ON THB24 1k
RTH25 OFF TH25 1k
RTHB25 ON THB25 1k
RTH26 OFF TH26 1k
RTHB26 ON THB26 1k
RTH27 OFF TH27 1k
RTHB27 ON THB27 1k
RTH28 OFF TH28 1k
RTHB28 ON THB28 1k
RTH29 OFF TH29 1k
RTHB29 ON THB29 1k
RTH30 OFF TH30 1k
RTHB30 ON THB30 1k

XCORE VDDA 0 EL IREF RG C0 C1 C2 IM GP GN VCP VCN
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac_core

.include cells/dac_core.spice

.control
set num_threads=1
op

* one LSB is a sixteenth of the master current
let lsb = i(VIM) / 16
let offset = abs(i(VIEL)) / lsb
let lsb_ua = lsb * 1e6
echo "core_offset: master $&lsb_ua uA for each unit"
if lsb_ua gt 0.3
  if lsb_ua lt 0.8
    echo "offset_lsb = $&offset"
  else
    echo "core_offset: LSB out of range, nothing printed"
  end
else
  echo "core_offset: LSB out of range, nothing printed"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

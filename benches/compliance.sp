Skomon top-range compliance, electrode swept from 0.95 to 2.05 V

* Feed the supplies and references
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddl}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100
VCES CES 0 1.5
RCE CES CE 100

* Drive the electrode through a small resistor and take its current
VELS ELS 0 1.5
RELS ELS ELM 10
VIEL EL ELM 0

* Hold the top range and set the code from DC levels through kit buffers
.param code=16
VPDL PDS 0 0
RPDL PDS PDD 1k
XBPD PDL PDD VDDD 0 sg13g2_buf_1
XLPD VDDA VDDD 0 PDL PD PDB level_shifter
VRL0 RS0 0 {vddl}
RRL0 RS0 RD0 1k
XBR0 RL0 RD0 VDDD 0 sg13g2_buf_1
XLR0 VDDA VDDD 0 RL0 RNG0 RNG0B level_shifter
VRL1 RS1 0 {vddl}
RRL1 RS1 RD1 1k
XBR1 RL1 RD1 VDDD 0 sg13g2_buf_1
XLR1 VDDA VDDD 0 RL1 RNG1 RNG1B level_shifter
VRL2 RS2 0 {vddl}
RRL2 RS2 RD2 1k
XBR2 RL2 RD2 VDDD 0 sg13g2_buf_1
XLR2 VDDA VDDD 0 RL2 RNG2 RNG2B level_shifter
VTL0 TS0 0 {vddl*(code>0)}
RTL0 TS0 TD0 1k
XBT0 TL0 TD0 VDDD 0 sg13g2_buf_1
XLT0 VDDA VDDD 0 TL0 TH0 THB0 level_shifter
VTL1 TS1 0 {vddl*(code>1)}
RTL1 TS1 TD1 1k
XBT1 TL1 TD1 VDDD 0 sg13g2_buf_1
XLT1 VDDA VDDD 0 TL1 TH1 THB1 level_shifter
VTL2 TS2 0 {vddl*(code>2)}
RTL2 TS2 TD2 1k
XBT2 TL2 TD2 VDDD 0 sg13g2_buf_1
XLT2 VDDA VDDD 0 TL2 TH2 THB2 level_shifter
VTL3 TS3 0 {vddl*(code>3)}
RTL3 TS3 TD3 1k
XBT3 TL3 TD3 VDDD 0 sg13g2_buf_1
XLT3 VDDA VDDD 0 TL3 TH3 THB3 level_shifter
VTL4 TS4 0 {vddl*(code>4)}
RTL4 TS4 TD4 1k
XBT4 TL4 TD4 VDDD 0 sg13g2_buf_1
XLT4 VDDA VDDD 0 TL4 TH4 THB4 level_shifter
VTL5 TS5 0 {vddl*(code>5)}
RTL5 TS5 TD5 1k
XBT5 TL5 TD5 VDDD 0 sg13g2_buf_1
XLT5 VDDA VDDD 0 TL5 TH5 THB5 level_shifter
VTL6 TS6 0 {vddl*(code>6)}
RTL6 TS6 TD6 1k
XBT6 TL6 TD6 VDDD 0 sg13g2_buf_1
XLT6 VDDA VDDD 0 TL6 TH6 THB6 level_shifter
VTL7 TS7 0 {vddl*(code>7)}
RTL7 TS7 TD7 1k
XBT7 TL7 TD7 VDDD 0 sg13g2_buf_1
XLT7 VDDA VDDD 0 TL7 TH7 THB7 level_shifter
VTL8 TS8 0 {vddl*(code>8)}
RTL8 TS8 TD8 1k
XBT8 TL8 TD8 VDDD 0 sg13g2_buf_1
XLT8 VDDA VDDD 0 TL8 TH8 THB8 level_shifter
VTL9 TS9 0 {vddl*(code>9)}
RTL9 TS9 TD9 1k
XBT9 TL9 TD9 VDDD 0 sg13g2_buf_1
XLT9 VDDA VDDD 0 TL9 TH9 THB9 level_shifter
VTL10 TS10 0 {vddl*(code>10)}
RTL10 TS10 TD10 1k
XBT10 TL10 TD10 VDDD 0 sg13g2_buf_1
XLT10 VDDA VDDD 0 TL10 TH10 THB10 level_shifter
VTL11 TS11 0 {vddl*(code>11)}
RTL11 TS11 TD11 1k
XBT11 TL11 TD11 VDDD 0 sg13g2_buf_1
XLT11 VDDA VDDD 0 TL11 TH11 THB11 level_shifter
VTL12 TS12 0 {vddl*(code>12)}
RTL12 TS12 TD12 1k
XBT12 TL12 TD12 VDDD 0 sg13g2_buf_1
XLT12 VDDA VDDD 0 TL12 TH12 THB12 level_shifter
VTL13 TS13 0 {vddl*(code>13)}
RTL13 TS13 TD13 1k
XBT13 TL13 TD13 VDDD 0 sg13g2_buf_1
XLT13 VDDA VDDD 0 TL13 TH13 THB13 level_shifter
VTL14 TS14 0 {vddl*(code>14)}
RTL14 TS14 TD14 1k
XBT14 TL14 TD14 VDDD 0 sg13g2_buf_1
XLT14 VDDA VDDD 0 TL14 TH14 THB14 level_shifter
VTL15 TS15 0 {vddl*(code>15)}
RTL15 TS15 TD15 1k
XBT15 TL15 TD15 VDDD 0 sg13g2_buf_1
XLT15 VDDA VDDD 0 TL15 TH15 THB15 level_shifter
VTL16 TS16 0 {vddl*(code>16)}
RTL16 TS16 TD16 1k
XBT16 TL16 TD16 VDDD 0 sg13g2_buf_1
XLT16 VDDA VDDD 0 TL16 TH16 THB16 level_shifter
VTL17 TS17 0 {vddl*(code>17)}
RTL17 TS17 TD17 1k
XBT17 TL17 TD17 VDDD 0 sg13g2_buf_1
XLT17 VDDA VDDD 0 TL17 TH17 THB17 level_shifter
VTL18 TS18 0 {vddl*(code>18)}
RTL18 TS18 TD18 1k
XBT18 TL18 TD18 VDDD 0 sg13g2_buf_1
XLT18 VDDA VDDD 0 TL18 TH18 THB18 level_shifter
VTL19 TS19 0 {vddl*(code>19)}
RTL19 TS19 TD19 1k
XBT19 TL19 TD19 VDDD 0 sg13g2_buf_1
XLT19 VDDA VDDD 0 TL19 TH19 THB19 level_shifter
VTL20 TS20 0 {vddl*(code>20)}
RTL20 TS20 TD20 1k
XBT20 TL20 TD20 VDDD 0 sg13g2_buf_1
XLT20 VDDA VDDD 0 TL20 TH20 THB20 level_shifter
VTL21 TS21 0 {vddl*(code>21)}
RTL21 TS21 TD21 1k
XBT21 TL21 TD21 VDDD 0 sg13g2_buf_1
XLT21 VDDA VDDD 0 TL21 TH21 THB21 level_shifter
VTL22 TS22 0 {vddl*(code>22)}
RTL22 TS22 TD22 1k
XBT22 TL22 TD22 VDDD 0 sg13g2_buf_1
XLT22 VDDA VDDD 0 TL22 TH22 THB22 level_shifter
VTL23 TS23 0 {vddl*(code>23)}
RTL23 TS23 TD23 1k
XBT23 TL23 TD23 VDDD 0 sg13g2_buf_1
XLT23 VDDA VDDD 0 TL23 TH23 THB23 level_shifter
VTL24 TS24 0 {vddl*(code>24)}
RTL24 TS24 TD24 1k
XBT24 TL24 TD24 VDDD 0 sg13g2_buf_1
XLT24 VDDA VDDD 0 TL24 TH24 THB24 level_shifter
VTL25 TS25 0 {vddl*(code>25)}
RTL25 TS25 TD25 1k
XBT25 TL25 TD25 VDDD 0 sg13g2_buf_1
XLT25 VDDA VDDD 0 TL25 TH25 THB25 level_shifter
VTL26 TS26 0 {vddl*(code>26)}
RTL26 TS26 TD26 1k
XBT26 TL26 TD26 VDDD 0 sg13g2_buf_1
XLT26 VDDA VDDD 0 TL26 TH26 THB26 level_shifter
VTL27 TS27 0 {vddl*(code>27)}
RTL27 TS27 TD27 1k
XBT27 TL27 TD27 VDDD 0 sg13g2_buf_1
XLT27 VDDA VDDD 0 TL27 TH27 THB27 level_shifter
VTL28 TS28 0 {vddl*(code>28)}
RTL28 TS28 TD28 1k
XBT28 TL28 TD28 VDDD 0 sg13g2_buf_1
XLT28 VDDA VDDD 0 TL28 TH28 THB28 level_shifter
VTL29 TS29 0 {vddl*(code>29)}
RTL29 TS29 TD29 1k
XBT29 TL29 TD29 VDDD 0 sg13g2_buf_1
XLT29 VDDA VDDD 0 TL29 TH29 THB29 level_shifter
VTL30 TS30 0 {vddl*(code>30)}
RTL30 TS30 TD30 1k
XBT30 TL30 TD30 VDDD 0 sg13g2_buf_1
XLT30 VDDA VDDD 0 TL30 TH30 THB30 level_shifter

* Reference, range mirror and array
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XDAC VDDA 0 EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Difference amplifier on the electrode, loaded by the buffer and the sampling capacitor
XAMP VDDA 0 VREF EL CE IBAMP PD PDB AOUT diff_amp
XBUF VDDA 0 AOUT IBBUF PD PDB OUT buffer
XCS OUT 0 cap_cmim w=36.5u l=36.5u

* Add wire loads between blocks
CWIREF IREF 0 30f
CWEL EL 0 150f
CWAOUT AOUT 0 50f

.include cells/dac.spice

.control
set num_threads=1

* sweep the electrode at each code
let railbad = 0
foreach value 0 8 16 24 31
  echo "compliance: code $value"
  alterparam code = $value
  reset
  dc VELS 0.95 2.05 0.05
  let k = 0
  while k lt 31
    let expect = ($value gt k) * v(VDDA)[0]
    if abs(v(th$&k)[0] - expect) gt 0.1
      let railbad = railbad + 1
    end
    if abs(v(thb$&k)[0] - (v(VDDA)[0] - expect)) gt 0.1
      let railbad = railbad + 1
    end
    let k = k + 1
  end
end

* LSB from codes 0 and 31 with the electrode at CE
let lsb = (dc5.viel#branch[11] - dc1.viel#branch[11]) / 31
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let error = 0
let error_wide = 0
let n = 0
while n lt 5
  if n eq 0
    let current = dc1.viel#branch
  end
  if n eq 1
    let current = dc2.viel#branch
  end
  if n eq 2
    let current = dc3.viel#branch
  end
  if n eq 3
    let current = dc4.viel#branch
  end
  if n eq 4
    let current = dc5.viel#branch
  end
  let j = 0
  while j lt 23
    let deviation = abs(current[j] - (codes[n] - 16) * lsb) / lsb
    if deviation gt error_wide
      let error_wide = deviation
    end
    if j gt 0
      if j lt 22
        if deviation gt error
          let error = deviation
        end
      end
    end
    let j = j + 1
  end
  let n = n + 1
end

* print only figures from settled control lines and a rising transfer
if railbad eq 0
  if lsb gt 0
    echo "error_lsb = $&error"
    echo "error_wide_lsb = $&error_wide"
  else
    echo "compliance: LSB is not positive, nothing printed"
  end
else
  echo "compliance: $&railbad control lines off their rails, nothing printed"
end
.endc

.end

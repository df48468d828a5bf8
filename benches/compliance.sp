Skomon top-range compliance, electrode swept from 0.95 to 2.05 V

* Feed the supply and the references
VVDDA VDDA 0 {vdd}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100
VCES CES 0 1.5
RCE CES CE 100

* Drive the electrode through a small resistor and take its current
VELS ELS 0 1.5
RELS ELS ELM 10
VIEL EL ELM 0

* Hold the top range and drive the code lines at VDDA level
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k
VRNG0 RNGS0 0 {vdd}
RRNG0 RNGS0 RNG0 1k
VRNGB0 RNGBS0 0 0
RRNGB0 RNGBS0 RNG0B 1k
VRNG1 RNGS1 0 {vdd}
RRNG1 RNGS1 RNG1 1k
VRNGB1 RNGBS1 0 0
RRNGB1 RNGBS1 RNG1B 1k
VRNG2 RNGS2 0 {vdd}
RRNG2 RNGS2 RNG2 1k
VRNGB2 RNGBS2 0 0
RRNGB2 RNGBS2 RNG2B 1k
VTH0 THS0 0 0
RTH0 THS0 TH0 1k
VTHB0 THBS0 0 {vdd}
RTHB0 THBS0 THB0 1k
VTH1 THS1 0 0
RTH1 THS1 TH1 1k
VTHB1 THBS1 0 {vdd}
RTHB1 THBS1 THB1 1k
VTH2 THS2 0 0
RTH2 THS2 TH2 1k
VTHB2 THBS2 0 {vdd}
RTHB2 THBS2 THB2 1k
VTH3 THS3 0 0
RTH3 THS3 TH3 1k
VTHB3 THBS3 0 {vdd}
RTHB3 THBS3 THB3 1k
VTH4 THS4 0 0
RTH4 THS4 TH4 1k
VTHB4 THBS4 0 {vdd}
RTHB4 THBS4 THB4 1k
VTH5 THS5 0 0
RTH5 THS5 TH5 1k
VTHB5 THBS5 0 {vdd}
RTHB5 THBS5 THB5 1k
VTH6 THS6 0 0
RTH6 THS6 TH6 1k
VTHB6 THBS6 0 {vdd}
RTHB6 THBS6 THB6 1k
VTH7 THS7 0 0
RTH7 THS7 TH7 1k
VTHB7 THBS7 0 {vdd}
RTHB7 THBS7 THB7 1k
VTH8 THS8 0 0
RTH8 THS8 TH8 1k
VTHB8 THBS8 0 {vdd}
RTHB8 THBS8 THB8 1k
VTH9 THS9 0 0
RTH9 THS9 TH9 1k
VTHB9 THBS9 0 {vdd}
RTHB9 THBS9 THB9 1k
VTH10 THS10 0 0
RTH10 THS10 TH10 1k
VTHB10 THBS10 0 {vdd}
RTHB10 THBS10 THB10 1k
VTH11 THS11 0 0
RTH11 THS11 TH11 1k
VTHB11 THBS11 0 {vdd}
RTHB11 THBS11 THB11 1k
VTH12 THS12 0 0
RTH12 THS12 TH12 1k
VTHB12 THBS12 0 {vdd}
RTHB12 THBS12 THB12 1k
VTH13 THS13 0 0
RTH13 THS13 TH13 1k
VTHB13 THBS13 0 {vdd}
RTHB13 THBS13 THB13 1k
VTH14 THS14 0 0
RTH14 THS14 TH14 1k
VTHB14 THBS14 0 {vdd}
RTHB14 THBS14 THB14 1k
VTH15 THS15 0 0
RTH15 THS15 TH15 1k
VTHB15 THBS15 0 {vdd}
RTHB15 THBS15 THB15 1k
VTH16 THS16 0 0
RTH16 THS16 TH16 1k
VTHB16 THBS16 0 {vdd}
RTHB16 THBS16 THB16 1k
VTH17 THS17 0 0
RTH17 THS17 TH17 1k
VTHB17 THBS17 0 {vdd}
RTHB17 THBS17 THB17 1k
VTH18 THS18 0 0
RTH18 THS18 TH18 1k
VTHB18 THBS18 0 {vdd}
RTHB18 THBS18 THB18 1k
VTH19 THS19 0 0
RTH19 THS19 TH19 1k
VTHB19 THBS19 0 {vdd}
RTHB19 THBS19 THB19 1k
VTH20 THS20 0 0
RTH20 THS20 TH20 1k
VTHB20 THBS20 0 {vdd}
RTHB20 THBS20 THB20 1k
VTH21 THS21 0 0
RTH21 THS21 TH21 1k
VTHB21 THBS21 0 {vdd}
RTHB21 THBS21 THB21 1k
VTH22 THS22 0 0
RTH22 THS22 TH22 1k
VTHB22 THBS22 0 {vdd}
RTHB22 THBS22 THB22 1k
VTH23 THS23 0 0
RTH23 THS23 TH23 1k
VTHB23 THBS23 0 {vdd}
RTHB23 THBS23 THB23 1k
VTH24 THS24 0 0
RTH24 THS24 TH24 1k
VTHB24 THBS24 0 {vdd}
RTHB24 THBS24 THB24 1k
VTH25 THS25 0 0
RTH25 THS25 TH25 1k
VTHB25 THBS25 0 {vdd}
RTHB25 THBS25 THB25 1k
VTH26 THS26 0 0
RTH26 THS26 TH26 1k
VTHB26 THBS26 0 {vdd}
RTHB26 THBS26 THB26 1k
VTH27 THS27 0 0
RTH27 THS27 TH27 1k
VTHB27 THBS27 0 {vdd}
RTHB27 THBS27 THB27 1k
VTH28 THS28 0 0
RTH28 THS28 TH28 1k
VTHB28 THBS28 0 {vdd}
RTHB28 THBS28 THB28 1k
VTH29 THS29 0 0
RTH29 THS29 TH29 1k
VTHB29 THBS29 0 {vdd}
RTHB29 THBS29 THB29 1k
VTH30 THS30 0 0
RTH30 THS30 TH30 1k
VTHB30 THBS30 0 {vdd}
RTHB30 THBS30 THB30 1k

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

* Land every point with the boost ended
* The wake-up timer is a latch, so its settled state is set here and checked below.
.nodeset v(xdac.xbias.timer)={vdd} v(xdac.xbias.timerb)=0
.nodeset v(xdac.xbias.boostb)={vdd} v(xdac.xbias.boost)=0

* Start Newton near the top-range solution with the electrode at CE
* From the latch nodesets alone, Newton, gmin stepping and source stepping all failed.
* Without the amplifier's or the buffer's nodes they still failed at tt or slow_cold, and
* without SA and SB the first points took twice the iterations. Values are the tt
* solution, taken from VDDA where a net follows it.
.nodeset v(iref)=1.36 v(xdac.rg)=1.08 v(xdac.gn)=0.93 v(xdac.vcn)=1.42
.nodeset v(xdac.gp)={vdd-1.01} v(xdac.im)={vdd-1.13} v(xdac.vcp)={vdd-1.76} v(xref.pg)={vdd-0.99}
.nodeset v(xdac.xcore.ka)={vdd-0.67} v(xdac.xcore.na)=0.56 v(xdac.xcore.rs)=0.53
.nodeset v(xdac.xcore.sa0)={vdd-0.67} v(xdac.xcore.sa1)={vdd-0.67} v(xdac.xcore.sa2)={vdd-0.67} v(xdac.xcore.sa3)={vdd-0.67} v(xdac.xcore.sa4)={vdd-0.67} v(xdac.xcore.sa5)={vdd-0.67} v(xdac.xcore.sa6)={vdd-0.67} v(xdac.xcore.sa7)={vdd-0.67} v(xdac.xcore.sa8)={vdd-0.67} v(xdac.xcore.sa9)={vdd-0.67} v(xdac.xcore.sa10)={vdd-0.67} v(xdac.xcore.sa11)={vdd-0.67} v(xdac.xcore.sa12)={vdd-0.67} v(xdac.xcore.sa13)={vdd-0.67} v(xdac.xcore.sa14)={vdd-0.67} v(xdac.xcore.sa15)={vdd-0.67} v(xdac.xcore.sa16)={vdd-0.67} v(xdac.xcore.sa17)={vdd-0.67} v(xdac.xcore.sa18)={vdd-0.67} v(xdac.xcore.sa19)={vdd-0.67} v(xdac.xcore.sa20)={vdd-0.67} v(xdac.xcore.sa21)={vdd-0.67} v(xdac.xcore.sa22)={vdd-0.67} v(xdac.xcore.sa23)={vdd-0.67} v(xdac.xcore.sa24)={vdd-0.67} v(xdac.xcore.sa25)={vdd-0.67} v(xdac.xcore.sa26)={vdd-0.67} v(xdac.xcore.sa27)={vdd-0.67} v(xdac.xcore.sa28)={vdd-0.67} v(xdac.xcore.sa29)={vdd-0.67} v(xdac.xcore.sa30)={vdd-0.67}
.nodeset v(xdac.xcore.sb0)=1.52 v(xdac.xcore.sb1)=1.52 v(xdac.xcore.sb2)=1.52 v(xdac.xcore.sb3)=1.52 v(xdac.xcore.sb4)=1.52 v(xdac.xcore.sb5)=1.52 v(xdac.xcore.sb6)=1.52 v(xdac.xcore.sb7)=1.52 v(xdac.xcore.sb8)=1.52 v(xdac.xcore.sb9)=1.52 v(xdac.xcore.sb10)=1.52 v(xdac.xcore.sb11)=1.52 v(xdac.xcore.sb12)=1.52 v(xdac.xcore.sb13)=1.52 v(xdac.xcore.sb14)=1.52 v(xdac.xcore.sb15)=1.52 v(xdac.xcore.sb16)=1.52 v(xdac.xcore.sb17)=1.52 v(xdac.xcore.sb18)=1.52 v(xdac.xcore.sb19)=1.52 v(xdac.xcore.sb20)=1.52 v(xdac.xcore.sb21)=1.52 v(xdac.xcore.sb22)=1.52 v(xdac.xcore.sb23)=1.52 v(xdac.xcore.sb24)=1.52 v(xdac.xcore.sb25)=1.52 v(xdac.xcore.sb26)=1.52 v(xdac.xcore.sb27)=1.52 v(xdac.xcore.sb28)=1.52 v(xdac.xcore.sb29)=1.52 v(xdac.xcore.sb30)=1.52
.nodeset v(xamp.inp)=1.44 v(xamp.inn)=1.44 v(aout)=1.31
.nodeset v(xamp.xcore.n1)={vdd-0.89} v(xamp.xcore.mir)={vdd-0.89} v(xamp.xcore.tail)=0.64
.nodeset v(out)=1.31 v(xbuf.xcore.s)=2.1 v(xbuf.xcore.f1)=0.23 v(xbuf.xcore.f2)=0.22
.nodeset v(xbuf.xcore.vbp)={vdd-0.9} v(xbuf.xcore.vcn)=1.01 v(xbuf.xcore.d)={vdd-1.0}
.nodeset v(xbuf.xcore.vcp)={vdd-1.19} v(xbuf.xcore.t1)={vdd-0.22} v(xbuf.xcore.t2)={vdd-0.22}

.include cells/dac.spice

.control
set num_threads=1

* Turn the transient fallback off
* A failed operating point would otherwise end as a 10 us pseudo-transient, whose end
* can leave the timer latch between its states. With a zero step it fails instead, and
* the sweep makes no plot or a short one, which is not counted below.
optran 0 1 1 0 10u 0
save i(VIEL) v(xdac.xbias.timer) v(xdac.xbias.boost)

let high = @vvdda[dc]
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let current = vector(115)
let complete = 0
let settled = 0

* sweep the electrode out from CE at each code
* Each sweep starts at CE, where the amplifier is linear and the nodesets hold, and runs
* to one end. In 50 mV steps Newton lost the point at slow_cold where the amplifier's
* output reaches VDDA, so the steps are 25 mV and every second point is kept.
let n = 0
while n lt 5
  let value = codes[n]
  echo "compliance: code $&value"
  let line = 0
  while line lt 31
    let level = (value gt line) * high
    let levelb = high - level
    alter vth$&line dc = $&level
    alter vthb$&line dc = $&levelb
    let line = line + 1
  end
  let direction = 0
  while direction lt 2
    let sign = 1 - 2 * direction
    let stop = 1.5 + 0.55 * sign
    let step = 0.025 * sign
    * A sweep whose first point fails makes no plot, so the count starts at zero.
    let points = 0
    dc VELS 1.5 $&stop $&step
    let points = length(viel#branch)
    if points eq 23
      let complete = complete + 1
      if vecmin(v(xdac.xbias.timer)) gt 0.9 * high
        if vecmax(v(xdac.xbias.boost)) lt 0.1 * high
          let settled = settled + 1
        end
      end
      let k = 0
      while k lt 12
        let index = 23 * n + 11 + sign * k
        let current[index] = viel#branch[2 * k]
        let k = k + 1
      end
    end
    if points gt 0
      destroy $curplot
      setplot const
    end
    let direction = direction + 1
  end
  let n = n + 1
end
echo "compliance: $&complete of 10 sweeps complete, $&settled settled"

* LSB from codes 0 and 31 with the electrode at CE
let lsb = (current[4 * 23 + 11] - current[11]) / 31
let error = 0
let error_wide = 0
let n = 0
while n lt 5
  let j = 0
  while j lt 23
    let deviation = abs(current[23 * n + j] - (codes[n] - 16) * lsb) / lsb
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

* print only figures from complete, settled sweeps and a rising transfer
if complete eq 10
  if settled eq 10
    if lsb gt 0
      echo "error_lsb = $&error"
      echo "error_wide_lsb = $&error_wide"
    else
      echo "compliance: LSB is not positive, nothing printed"
    end
  else
    echo "compliance: the boost has not ended on every point, nothing printed"
  end
else
  echo "compliance: a sweep stopped short, nothing printed"
end

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

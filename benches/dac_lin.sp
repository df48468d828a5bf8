Skomon DAC linearity, every code on ranges 1 to 7

* Feed the supply and the reference
VVDDA VDDA 0 {vdd}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100

* Hold the electrode at the counter electrode
VCES CES 0 1.5
RCE CES CE 10
VIEL EL CE 0

* Drive the control lines at VDDA level
* The level shifters stay out of this bench, so each code is a plain operating point.
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k
VRNG0 RNGS0 0 0
RRNG0 RNGS0 RNG0 1k
VRNGB0 RNGBS0 0 {vdd}
RRNGB0 RNGBS0 RNG0B 1k
VRNG1 RNGS1 0 0
RRNG1 RNGS1 RNG1 1k
VRNGB1 RNGBS1 0 {vdd}
RRNGB1 RNGBS1 RNG1B 1k
VRNG2 RNGS2 0 0
RRNG2 RNGS2 RNG2 1k
VRNGB2 RNGBS2 0 {vdd}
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

* Load the amplifier bias outputs with their receiving diodes
XDA IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Land every operating point with the boost ended
* The wake-up timer is a latch, so its settled state is set here and checked below.
.nodeset v(xdac.xbias.timer)={vdd} v(xdac.xbias.timerb)=0
.nodeset v(xdac.xbias.boostb)={vdd} v(xdac.xbias.boost)=0

* Start Newton near the solution
* From zero, Newton drove the source cascodes tens of volts below ground and needed
* source stepping at every code. Inner nets of a drawn core may be missing, and ngspice
* then ignores their nodesets with a warning.
.nodeset v(iref)=1.36 v(xdac.rg)=1.08 v(xdac.gn)=0.68 v(xdac.vcn)=0.93
.nodeset v(xdac.gp)={vdd-0.77} v(xdac.im)={vdd-0.78} v(xdac.vcp)={vdd-1.09} v(xref.pg)={vdd-1.0}
.nodeset v(xdac.xcore.ka)={vdd-0.3} v(xdac.xcore.na)=0.24 v(xdac.xcore.rs)=0.53
.nodeset v(xdac.xcore.sa0)={vdd-0.3} v(xdac.xcore.sa1)={vdd-0.3} v(xdac.xcore.sa2)={vdd-0.3} v(xdac.xcore.sa3)={vdd-0.3} v(xdac.xcore.sa4)={vdd-0.3} v(xdac.xcore.sa5)={vdd-0.3} v(xdac.xcore.sa6)={vdd-0.3} v(xdac.xcore.sa7)={vdd-0.3} v(xdac.xcore.sa8)={vdd-0.3} v(xdac.xcore.sa9)={vdd-0.3} v(xdac.xcore.sa10)={vdd-0.3} v(xdac.xcore.sa11)={vdd-0.3} v(xdac.xcore.sa12)={vdd-0.3} v(xdac.xcore.sa13)={vdd-0.3} v(xdac.xcore.sa14)={vdd-0.3} v(xdac.xcore.sa15)={vdd-0.3} v(xdac.xcore.sa16)={vdd-0.3} v(xdac.xcore.sa17)={vdd-0.3} v(xdac.xcore.sa18)={vdd-0.3} v(xdac.xcore.sa19)={vdd-0.3} v(xdac.xcore.sa20)={vdd-0.3} v(xdac.xcore.sa21)={vdd-0.3} v(xdac.xcore.sa22)={vdd-0.3} v(xdac.xcore.sa23)={vdd-0.3} v(xdac.xcore.sa24)={vdd-0.3} v(xdac.xcore.sa25)={vdd-0.3} v(xdac.xcore.sa26)={vdd-0.3} v(xdac.xcore.sa27)={vdd-0.3} v(xdac.xcore.sa28)={vdd-0.3} v(xdac.xcore.sa29)={vdd-0.3} v(xdac.xcore.sa30)={vdd-0.3}
.nodeset v(xdac.xcore.sb0)=1.4 v(xdac.xcore.sb1)=1.4 v(xdac.xcore.sb2)=1.4 v(xdac.xcore.sb3)=1.4 v(xdac.xcore.sb4)=1.4 v(xdac.xcore.sb5)=1.4 v(xdac.xcore.sb6)=1.4 v(xdac.xcore.sb7)=1.4 v(xdac.xcore.sb8)=1.4 v(xdac.xcore.sb9)=1.4 v(xdac.xcore.sb10)=1.4 v(xdac.xcore.sb11)=1.4 v(xdac.xcore.sb12)=1.4 v(xdac.xcore.sb13)=1.4 v(xdac.xcore.sb14)=1.4 v(xdac.xcore.sb15)=1.4 v(xdac.xcore.sb16)=1.4 v(xdac.xcore.sb17)=1.4 v(xdac.xcore.sb18)=1.4 v(xdac.xcore.sb19)=1.4 v(xdac.xcore.sb20)=1.4 v(xdac.xcore.sb21)=1.4 v(xdac.xcore.sb22)=1.4 v(xdac.xcore.sb23)=1.4 v(xdac.xcore.sb24)=1.4 v(xdac.xcore.sb25)=1.4 v(xdac.xcore.sb26)=1.4 v(xdac.xcore.sb27)=1.4 v(xdac.xcore.sb28)=1.4 v(xdac.xcore.sb29)=1.4 v(xdac.xcore.sb30)=1.4
.nodeset v(xdac.xcore.nb0)=0.26 v(xdac.xcore.nb1)=0.26 v(xdac.xcore.nb2)=0.26 v(xdac.xcore.nb3)=0.26 v(xdac.xcore.nb4)=0.26 v(xdac.xcore.nb5)=0.26 v(xdac.xcore.nb6)=0.26 v(xdac.xcore.nb7)=0.26 v(xdac.xcore.nb8)=0.26 v(xdac.xcore.nb9)=0.26 v(xdac.xcore.nb10)=0.26 v(xdac.xcore.nb11)=0.26 v(xdac.xcore.nb12)=0.26 v(xdac.xcore.nb13)=0.26 v(xdac.xcore.nb14)=0.26 v(xdac.xcore.nb15)=0.26

.include cells/dac.spice

.control
set num_threads=1

* Step gmin and the sources, then ramp through a 10 us pseudo-transient
* At ss with bcs passives both steppings failed on ranges 5 to 7, and only the ramp
* converged. A ramp can leave the timer latch between its states, so every point
* is also checked to be settled below. A failure leaves empty vectors.
optran 1 1 1 100n 10u 0
save i(VIEL) v(VDDA) v(xdac.xbias.timer) v(xdac.xbias.timerb) v(xdac.xbias.boost) v(xdac.xbias.boostb)

let high = @vvdda[dc]
let ranges = 7
let codes = 32
let current = vector(224)
let solved = 0
let settled = 0

* take every code on every range
let range = 1
while range le ranges
  let bit0 = range - 2 * floor(range / 2)
  let bit1 = floor(range / 2) - 2 * floor(range / 4)
  let bit2 = floor(range / 4)
  let level = bit0 * high
  let levelb = high - level
  alter vrng0 dc = $&level
  alter vrngb0 dc = $&levelb
  let level = bit1 * high
  let levelb = high - level
  alter vrng1 dc = $&level
  alter vrngb1 dc = $&levelb
  let level = bit2 * high
  let levelb = high - level
  alter vrng2 dc = $&level
  alter vrngb2 dc = $&levelb
  echo "dac_lin: range $&range"

  let code = 0
  while code lt codes
    let line = 0
    while line lt 31
      let level = (code gt line) * high
      let levelb = high - level
      alter vth$&line dc = $&level
      alter vthb$&line dc = $&levelb
      let line = line + 1
    end
    op

    * count converged points and those with the boost ended
    if length(viel#branch) eq 1
      let solved = solved + 1
      let index = (range - 1) * 32 + code
      let current[index] = viel#branch
      let timer_high = v(xdac.xbias.timer) gt 0.9 * high
      let timerb_low = v(xdac.xbias.timerb) lt 0.1 * high
      let boost_low = v(xdac.xbias.boost) lt 0.1 * high
      let boostb_high = v(xdac.xbias.boostb) gt 0.9 * high
      if timer_high * timerb_low * boost_low * boostb_high
        let settled = settled + 1
      end
    end
    destroy $curplot
    let code = code + 1
  end
  let range = range + 1
end
echo "dac_lin: $&solved of 224 operating points converged, $&settled settled"
echo "dac_lin: electrode current per range and code (A): $&current"

* reduce each range against its own end-point line
let lsb = vector(8)
let dnl_worst = 0
let step_least = 1e9
let inl_worst = 0
let zero_worst = 0
let ratio_worst = 0
let range = 1
while range lt 8
  let base = (range - 1) * 32
  let lsb[range] = (current[base + 31] - current[base]) / 31
  let code = 1
  while code lt 32
    let step = (current[base + code] - current[base + code - 1]) / lsb[range]
    if abs(step - 1) gt dnl_worst
      let dnl_worst = abs(step - 1)
    end
    if step lt step_least
      let step_least = step
    end
    let inl = (current[base + code] - current[base] - code * lsb[range]) / lsb[range]
    if abs(inl) gt inl_worst
      let inl_worst = abs(inl)
    end
    let code = code + 1
  end
  let zero = current[base + 16] / lsb[range]
  if abs(zero) gt abs(zero_worst)
    let zero_worst = zero
  end
  if range gt 1
    let ratio = abs(lsb[range] / (range * lsb[1]) - 1) * 100
    if ratio gt ratio_worst
      let ratio_worst = ratio
    end
  end
  let range = range + 1
end

* print only figures from a complete, settled, rising transfer
let lsb1 = lsb[1] * 1e6
let lsb_least = lsb[1]
let range = 2
while range lt 8
  if lsb[range] lt lsb_least
    let lsb_least = lsb[range]
  end
  let range = range + 1
end
if solved eq 224
  if settled eq 224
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
    echo "dac_lin: the boost has not ended on every point, nothing printed"
  end
else
  echo "dac_lin: an operating point failed or was not taken, nothing printed"
end
.endc

.end

Skomon DAC linearity, every code on ranges 1 to 7

* Feed the supply and the reference
VVDDA VDDA 0 {vdd}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100

* Hold the electrode at the counter electrode
VCES CES 0 1.5
RCE CES CE 10
VIEL EL CE 0

* Hold power-down released at VDDA level
VPD PDS 0 0
RPD PDS PD 1k
VPDB PDBS 0 {vdd}
RPDB PDBS PDB 1k

* Drive the code lines from one swept level
* Line n turns on as CODELEVEL rises from n to n + 1, so a sweep in quarter steps moves one
* line a quarter of the way at a time and lands on whole codes at every fourth point.
VCODE CODELEVEL 0 0
BTH0 THS0 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 0))
RTH0 THS0 TH0 1k
BTHB0 THBS0 0 V = {vdd} - V(THS0)
RTHB0 THBS0 THB0 1k
BTH1 THS1 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 1))
RTH1 THS1 TH1 1k
BTHB1 THBS1 0 V = {vdd} - V(THS1)
RTHB1 THBS1 THB1 1k
BTH2 THS2 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 2))
RTH2 THS2 TH2 1k
BTHB2 THBS2 0 V = {vdd} - V(THS2)
RTHB2 THBS2 THB2 1k
BTH3 THS3 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 3))
RTH3 THS3 TH3 1k
BTHB3 THBS3 0 V = {vdd} - V(THS3)
RTHB3 THBS3 THB3 1k
BTH4 THS4 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 4))
RTH4 THS4 TH4 1k
BTHB4 THBS4 0 V = {vdd} - V(THS4)
RTHB4 THBS4 THB4 1k
BTH5 THS5 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 5))
RTH5 THS5 TH5 1k
BTHB5 THBS5 0 V = {vdd} - V(THS5)
RTHB5 THBS5 THB5 1k
BTH6 THS6 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 6))
RTH6 THS6 TH6 1k
BTHB6 THBS6 0 V = {vdd} - V(THS6)
RTHB6 THBS6 THB6 1k
BTH7 THS7 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 7))
RTH7 THS7 TH7 1k
BTHB7 THBS7 0 V = {vdd} - V(THS7)
RTHB7 THBS7 THB7 1k
BTH8 THS8 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 8))
RTH8 THS8 TH8 1k
BTHB8 THBS8 0 V = {vdd} - V(THS8)
RTHB8 THBS8 THB8 1k
BTH9 THS9 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 9))
RTH9 THS9 TH9 1k
BTHB9 THBS9 0 V = {vdd} - V(THS9)
RTHB9 THBS9 THB9 1k
BTH10 THS10 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 10))
RTH10 THS10 TH10 1k
BTHB10 THBS10 0 V = {vdd} - V(THS10)
RTHB10 THBS10 THB10 1k
BTH11 THS11 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 11))
RTH11 THS11 TH11 1k
BTHB11 THBS11 0 V = {vdd} - V(THS11)
RTHB11 THBS11 THB11 1k
BTH12 THS12 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 12))
RTH12 THS12 TH12 1k
BTHB12 THBS12 0 V = {vdd} - V(THS12)
RTHB12 THBS12 THB12 1k
BTH13 THS13 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 13))
RTH13 THS13 TH13 1k
BTHB13 THBS13 0 V = {vdd} - V(THS13)
RTHB13 THBS13 THB13 1k
BTH14 THS14 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 14))
RTH14 THS14 TH14 1k
BTHB14 THBS14 0 V = {vdd} - V(THS14)
RTHB14 THBS14 THB14 1k
BTH15 THS15 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 15))
RTH15 THS15 TH15 1k
BTHB15 THBS15 0 V = {vdd} - V(THS15)
RTHB15 THBS15 THB15 1k
BTH16 THS16 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 16))
RTH16 THS16 TH16 1k
BTHB16 THBS16 0 V = {vdd} - V(THS16)
RTHB16 THBS16 THB16 1k
BTH17 THS17 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 17))
RTH17 THS17 TH17 1k
BTHB17 THBS17 0 V = {vdd} - V(THS17)
RTHB17 THBS17 THB17 1k
BTH18 THS18 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 18))
RTH18 THS18 TH18 1k
BTHB18 THBS18 0 V = {vdd} - V(THS18)
RTHB18 THBS18 THB18 1k
BTH19 THS19 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 19))
RTH19 THS19 TH19 1k
BTHB19 THBS19 0 V = {vdd} - V(THS19)
RTHB19 THBS19 THB19 1k
BTH20 THS20 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 20))
RTH20 THS20 TH20 1k
BTHB20 THBS20 0 V = {vdd} - V(THS20)
RTHB20 THBS20 THB20 1k
BTH21 THS21 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 21))
RTH21 THS21 TH21 1k
BTHB21 THBS21 0 V = {vdd} - V(THS21)
RTHB21 THBS21 THB21 1k
BTH22 THS22 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 22))
RTH22 THS22 TH22 1k
BTHB22 THBS22 0 V = {vdd} - V(THS22)
RTHB22 THBS22 THB22 1k
BTH23 THS23 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 23))
RTH23 THS23 TH23 1k
BTHB23 THBS23 0 V = {vdd} - V(THS23)
RTHB23 THBS23 THB23 1k
BTH24 THS24 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 24))
RTH24 THS24 TH24 1k
BTHB24 THBS24 0 V = {vdd} - V(THS24)
RTHB24 THBS24 THB24 1k
BTH25 THS25 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 25))
RTH25 THS25 TH25 1k
BTHB25 THBS25 0 V = {vdd} - V(THS25)
RTHB25 THBS25 THB25 1k
BTH26 THS26 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 26))
RTH26 THS26 TH26 1k
BTHB26 THBS26 0 V = {vdd} - V(THS26)
RTHB26 THBS26 THB26 1k
BTH27 THS27 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 27))
RTH27 THS27 TH27 1k
BTHB27 THBS27 0 V = {vdd} - V(THS27)
RTHB27 THBS27 THB27 1k
BTH28 THS28 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 28))
RTH28 THS28 TH28 1k
BTHB28 THBS28 0 V = {vdd} - V(THS28)
RTHB28 THBS28 THB28 1k
BTH29 THS29 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 29))
RTH29 THS29 TH29 1k
BTHB29 THBS29 0 V = {vdd} - V(THS29)
RTHB29 THBS29 THB29 1k
BTH30 THS30 0 V = {vdd} * max(0, min(1, V(CODELEVEL) - 30))
RTH30 THS30 TH30 1k
BTHB30 THBS30 0 V = {vdd} - V(THS30)
RTHB30 THBS30 THB30 1k

* Lead each sweep in from range 1
* Every sweep starts on range 1, where the first point converges from the nodesets at
* every corner, and moves to its own range while CODELEVEL runs from -4 to 0 with every
* code line off. A bit is added first (its grounding switch opens, then its IREF switch
* closes) and range 1's bit is dropped last, so a cascode gate is never left without
* IREF and never shorts IREF to ground. Ranges 6 and 7 found no operating point of their
* own at slow_cold.
VGROW1 GROW1 0 0
VGROW2 GROW2 0 0
VDROP0 DROP0 0 0
BRNG0 RNGS0 0 V = {vdd} * (1 - V(DROP0) * max(0, min(1, V(CODELEVEL) + 2)))
RRNG0 RNGS0 RNG0 1k
BRNGB0 RNGBS0 0 V = {vdd} * V(DROP0) * max(0, min(1, V(CODELEVEL) + 1))
RRNGB0 RNGBS0 RNG0B 1k
BRNG1 RNGS1 0 V = {vdd} * V(GROW1) * max(0, min(1, V(CODELEVEL) + 3))
RRNG1 RNGS1 RNG1 1k
BRNGB1 RNGBS1 0 V = {vdd} * (1 - V(GROW1) * max(0, min(1, V(CODELEVEL) + 4)))
RRNGB1 RNGBS1 RNG1B 1k
BRNG2 RNGS2 0 V = {vdd} * V(GROW2) * max(0, min(1, V(CODELEVEL) + 3))
RRNG2 RNGS2 RNG2 1k
BRNGB2 RNGBS2 0 V = {vdd} * (1 - V(GROW2) * max(0, min(1, V(CODELEVEL) + 4)))
RRNGB2 RNGBS2 RNG2B 1k

* Reference, range mirror and array
XREF VDDA 0 VREF PD PDB IREF IBAMP IBBUF ztc_ref
XDAC VDDA 0 EL IREF RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ THB0 THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16 THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30
+ dac

* Load the amplifier bias outputs with their receiving diodes
XDA IBAMP IBAMP 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Land every point with the boost ended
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

* Give Newton room on every sweep point
* Each point starts from the one before, and 200 iterations let a point through where the
* default 50 ran out.
.option itl2=200

.include cells/dac.spice

.control
set num_threads=1

* Turn the transient fallback off
* A failed operating point would otherwise end as a 10 us pseudo-transient, whose end
* can leave the timer latch between its states. With a zero step it fails instead, the
* sweep stops there, and the points that it holds are counted below.
optran 0 1 1 0 10u 0
save i(VIEL) v(CODELEVEL) v(xdac.xbias.timer) v(xdac.xbias.timerb) v(xdac.xbias.boost) v(xdac.xbias.boostb)

let high = @vvdda[dc]
let ranges = 7
let codes = 32
let last = codes - 1
let current = vector(224)
let solved = 0
let settled = 0

* sweep the codes on each range
* Each later point starts Newton from the one before. Codes stepped a whole line at a
* time failed Newton from the previous point on range 3 at tt, and both range switches of
* a bit ramped together shorted IREF to ground and flipped the timer latch.
let range = 1
while range le ranges
  let bit0 = range - 2 * floor(range / 2)
  let bit1 = floor(range / 2) - 2 * floor(range / 4)
  let bit2 = floor(range / 4)
  let drop = 1 - bit0
  alter vdrop0 dc = $&drop
  alter vgrow1 dc = $&bit1
  alter vgrow2 dc = $&bit2
  echo "dac_lin: range $&range"

  * halve the step until the sweep runs through
  * A quarter step failed Newton from the previous point on every range of some mismatch
  * samples, and gmin and source stepping from the nodesets failed there too, so every
  * range starts in eighths. A failed sweep is run again from range 1 with half the step,
  * down to 1/16. Its error line still voids a sign-off run, so only a sweep that
  * runs through in eighths counts there.
  let divisions = 8
  while divisions le 16
    let step = 1 / divisions
    let full = (last + 4) * divisions + 1
    * A sweep whose first point fails makes no plot, so the count starts at zero.
    let points = 0
    dc VCODE -4 $&last $&step
    let points = length(viel#branch)
    if points ge full
      break
    end
    if divisions lt 16
      echo "dac_lin: range $&range stopped after $&points of $&full points, step halved"
      destroy $curplot
    end
    let divisions = 2 * divisions
  end
  if divisions gt 16
    let divisions = 16
  end

  * count whole codes that converged and those with the boost ended
  let code = 0
  while code lt codes
    let point = divisions * (code + 4)
    if point lt points
      if abs(v(codelevel)[point] - code) lt 1e-6
        let solved = solved + 1
        let index = (range - 1) * 32 + code
        let current[index] = viel#branch[point]
        let timer_high = v(xdac.xbias.timer)[point] gt 0.9 * high
        let timerb_low = v(xdac.xbias.timerb)[point] lt 0.1 * high
        let boost_low = v(xdac.xbias.boost)[point] lt 0.1 * high
        let boostb_high = v(xdac.xbias.boostb)[point] gt 0.9 * high
        if timer_high * timerb_low * boost_low * boostb_high
          let settled = settled + 1
        end
      end
    end
    let code = code + 1
  end
  destroy $curplot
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

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc

.end

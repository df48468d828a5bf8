* Skomon wake-up against the power-down time after power-up and after an open
* electrode, test code 31, range 1, 10 kOhm, outside CI (make holds)
*
* Both supplies, VREF and CE rise from 0 in 1 us, with PD rising with VDDD, and
* PD is held for HOLD and released (wake-up A). 30 us later the electrode opens
* while the measurement goes on, so that EL leaves the linear window, and 40 us
* later PD is raised, the 10 kOhm returns, and PD is held for HOLD again and
* released (wake-up B). Both wake-ups are judged against OUT 110 to 120 us
* after release B. Set HOLD with signoff sim's --at hold=...

.include benches/chip_bench.spice

* Timing, the datasheet's power-down time by default
.param hold=150u
.param release_a={1u+hold}
.param open_at={release_a+30u}
.param restore_pd={open_at+40u}
.param release_b={restore_pd+hold}
.param period=6.25u
.param first_edge=3.125u
.param clock_a={max(first_edge, first_edge+period*(floor((release_a-first_edge)/period)-1))}
.param clock_b={first_edge+period*(floor((release_b-first_edge)/period)-1)}
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}
.csparam end_time={release_b+121u}

* Electrode: 10 kOhm through a bench switch, open from open_at to restore_pd + 1 us
.model loadswitch sw vt=0.5 vh=0.2 ron=0.1 roff=1e12
VLOAD EL ELM 0
SRESISTOR ELM RL1 RESISTOR 0 loadswitch
RLOAD RL1 CE 10k
VRESISTOR RESISTOR 0 pwl(0 1 {open_at} 1 {open_at+1n} 0 {restore_pd+1u} 0 {restore_pd+1.001u} 1)

* PD rises with VDDD, is released, raised after the open and released again
VPDS PDS 0 pwl(0 0 1u {vddl} {release_a} {vddl} {release_a+5n} 0
+ {restore_pd} 0 {restore_pd+5n} {vddl} {release_b} {vddl} {release_b+5n} 0)
RPD PDS PD 1k

* Clock, 160 kHz on the fixture's grid, four rising edges around each release
* With TEST_EN high the sequencer drives TEST_CODE and the pins' range without a
* clock, and in power-down PD holds it in reset, so no other edge would move a
* line, and each edge costs some 16 steps. A clock-loss watchdog in the circuit
* would need the clock to run on.
VCLKA CLKA 0 pulse(0 {vddl} {clock_a} 5n 5n 3.12u {period} 4)
VCLKB CLKG CLKA pulse(0 {vddl} {clock_b} 5n 5n 3.12u {period} 4)
RCLKG CLKG CLK 1k

* Frequency, 10 kHz
VFREQ2 FREQ2 0 0
VFREQ1 FREQ1 0 0
VFREQ0 FREQ0 0 0

* Range 1, test code 31, every pin rising with VDDD
VRANGE2 RANGE2 0 0
VRANGE1 RANGE1 0 0
VRANGE0S RANGE0S 0 pwl(0 0 1u {vddl})
RRANGE0 RANGE0S RANGE0 1k
VTESTS TESTS 0 pwl(0 0 1u {vddl})
RTEST_EN TESTS TEST_EN 1k
RTEST4 TESTS TEST_CODE4 1k
RTEST3 TESTS TEST_CODE3 1k
RTEST2 TESTS TEST_CODE2 1k
RTEST1 TESTS TEST_CODE1 1k
RTEST0 TESTS TEST_CODE0 1k

.control
set num_threads=1
set xtrtol=10

* ramp the supplies, VREF and CE from 0 in 1 us
let analog = vdd_level
let logic = vddl_level
alter @VVDDA[pwl] = [ 0 0 1u $&analog ]
alter @VVDDD[pwl] = [ 0 0 1u $&logic ]
alter @VREFS[pwl] = [ 0 0 1u 1.26 ]
alter @VCES[pwl] = [ 0 0 1u 1.5 ]

* take the fixture's clock off CLK
alter @VCLKS[pulse] = [ 0 0 1 5n 5n 3.12u 6.25u ]
alter RCLK = 1e12

let stop_at = end_time
save v(OUT) v(EL) v(CE) v(PD)
tran 10n $&stop_at 0 3u
wrdata holds.dat v(OUT) v(EL) v(CE) v(PD)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

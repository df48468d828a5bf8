* Skomon whole-circuit fixture

.include benches/bench_supplies.spice

* Sequencer interface
* Equal thresholds: an unknown between them would count as a second clock edge in Icarus.
.model seq_input adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.1n fall_delay=0.1n)
.model seq_output dac_bridge(out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n)
.model skomon_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skomon_seq.vvp"]

* 160 kHz clock, first rising edge at 3.125 us
VCLKS CLKS 0 pulse(0 {vddl} 3.125u 5n 5n 3.12u 6.25u)
RCLK CLKS CLK 1k

XCHIP VDDA VDDD 0 VREF EL CE OUT CLK PD RANGE2 RANGE1 RANGE0 FREQ2 FREQ1 FREQ0
+ TEST_EN TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 READY ABORT skomon_chip

* ABORT into a kit cell's input
XABORT ABORT_SEEN ABORT VDDD 0 sg13g2_buf_1

.include benches/skomon_chip.spice

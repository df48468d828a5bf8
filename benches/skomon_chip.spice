* Skomon with its sequencer

.subckt skomon_chip VDDA VDDD VSS VREF EL CE OUT CLK PD RANGE2 RANGE1 RANGE0 FREQ2 FREQ1 FREQ0
+ TEST_EN TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 READY ABORT

* Macro
* It comes first, so that mismatch samples draw its devices before the kit cells.
XTOP VDDA VDDD VSS VREF EL CE OUT ABORT PDL RNGL0 RNGL1 RNGL2
+ THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30
+ skomon_top

* Sequencer in Icarus
* Vector ports reach d_cosim most significant bit first.
ACLKIN [CLK PD RANGE2 RANGE1 RANGE0 FREQ2 FREQ1 FREQ0 TEST_EN TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0]
+ [dclk dpd drange2 drange1 drange0 dfreq2 dfreq1 dfreq0 dtest_en dcode4 dcode3 dcode2 dcode1 dcode0] seq_input
ASEQ [dclk dpd drange2 drange1 drange0 dfreq2 dfreq1 dfreq0 dtest_en dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dth30 dth29 dth28 dth27 dth26 dth25 dth24 dth23 dth22 dth21 dth20 dth19 dth18 dth17 dth16 dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1 dth0
+ drng2 drng1 drng0 dready] skomon_seq_cosim
ASEQOUT [dth30 dth29 dth28 dth27 dth26 dth25 dth24 dth23 dth22 dth21 dth20 dth19 dth18 dth17 dth16 dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1 dth0
+ drng2 drng1 drng0 dready]
+ [sth30 sth29 sth28 sth27 sth26 sth25 sth24 sth23 sth22 sth21 sth20 sth19 sth18 sth17 sth16 sth15 sth14 sth13 sth12 sth11 sth10 sth9 sth8 sth7 sth6 sth5 sth4 sth3 sth2 sth1 sth0
+ srng2 srng1 srng0 READY] seq_output

* Output drivers at the logic supply
XDRVPD PDL PD VDDD VSS sg13g2_buf_1
XDRVR0 RNGL0 srng0 VDDD VSS sg13g2_buf_1
XDRVR1 RNGL1 srng1 VDDD VSS sg13g2_buf_1
XDRVR2 RNGL2 srng2 VDDD VSS sg13g2_buf_1
XDRVT0 THL0 sth0 VDDD VSS sg13g2_buf_1
XDRVT1 THL1 sth1 VDDD VSS sg13g2_buf_1
XDRVT2 THL2 sth2 VDDD VSS sg13g2_buf_1
XDRVT3 THL3 sth3 VDDD VSS sg13g2_buf_1
XDRVT4 THL4 sth4 VDDD VSS sg13g2_buf_1
XDRVT5 THL5 sth5 VDDD VSS sg13g2_buf_1
XDRVT6 THL6 sth6 VDDD VSS sg13g2_buf_1
XDRVT7 THL7 sth7 VDDD VSS sg13g2_buf_1
XDRVT8 THL8 sth8 VDDD VSS sg13g2_buf_1
XDRVT9 THL9 sth9 VDDD VSS sg13g2_buf_1
XDRVT10 THL10 sth10 VDDD VSS sg13g2_buf_1
XDRVT11 THL11 sth11 VDDD VSS sg13g2_buf_1
XDRVT12 THL12 sth12 VDDD VSS sg13g2_buf_1
XDRVT13 THL13 sth13 VDDD VSS sg13g2_buf_1
XDRVT14 THL14 sth14 VDDD VSS sg13g2_buf_1
XDRVT15 THL15 sth15 VDDD VSS sg13g2_buf_1
XDRVT16 THL16 sth16 VDDD VSS sg13g2_buf_1
XDRVT17 THL17 sth17 VDDD VSS sg13g2_buf_1
XDRVT18 THL18 sth18 VDDD VSS sg13g2_buf_1
XDRVT19 THL19 sth19 VDDD VSS sg13g2_buf_1
XDRVT20 THL20 sth20 VDDD VSS sg13g2_buf_1
XDRVT21 THL21 sth21 VDDD VSS sg13g2_buf_1
XDRVT22 THL22 sth22 VDDD VSS sg13g2_buf_1
XDRVT23 THL23 sth23 VDDD VSS sg13g2_buf_1
XDRVT24 THL24 sth24 VDDD VSS sg13g2_buf_1
XDRVT25 THL25 sth25 VDDD VSS sg13g2_buf_1
XDRVT26 THL26 sth26 VDDD VSS sg13g2_buf_1
XDRVT27 THL27 sth27 VDDD VSS sg13g2_buf_1
XDRVT28 THL28 sth28 VDDD VSS sg13g2_buf_1
XDRVT29 THL29 sth29 VDDD VSS sg13g2_buf_1
XDRVT30 THL30 sth30 VDDD VSS sg13g2_buf_1
.ends skomon_chip

.include cells/skomon_top.spice

* Skomon charge balance, full sequence on ranges 1 to 7, 10 kOhm

.include benches/lean_bench.spice

* Buffer's bias diode in place of the buffer
* The buffer draws nothing from EL, so it is left out.
XIBBUF IBBUF IBBUF 0 0 sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* One sequence a range, each released 250 us after the last
.include benches/balance_lines.spice

* Loosen reltol and trtol for this long run
* trtol=10 takes 9% fewer iterations than the default. It holds only with the
* lines' breakpoints over each wake-up timer's trip. Trapezoidal integration and
* reltol=2e-3 both stopped mismatch samples at the trip, so gear stays.
.option reltol=1e-3 trtol=10 klu

.control
set num_threads=1
save i(VLOAD) v(READY)
tran 10n 1770u 0 5u
wrdata balance.dat i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

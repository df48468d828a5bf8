* Skomon charge balance, full sequence on ranges 1 to 7, 10 kOhm

.include benches/lean_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* One sequence a range, each released 250 us after the last
.include benches/balance_lines.spice

* Loosen reltol for this long run
* The default trtol takes half the steps of trtol=1. It holds only with the lines'
* breakpoints over each wake-up timer's trip.
.option reltol=1e-3 klu

.control
set num_threads=1
save i(VLOAD) v(READY)
tran 10n 1770u 0 2u
wrdata balance.dat i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

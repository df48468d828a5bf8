* Skomon charge balance, full sequence on ranges 1 to 7, 10 kOhm

.include benches/lean_bench.spice

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* One sequence a range, each released 250 us after the last
.include benches/balance_lines.spice

* Loosen reltol for this long run, and take trtol=1 as the whole chain's XSPICE
* devices force it. With the default trtol, large steps onto the end of the wake-up
* boost stopped the solver; these settings move no net DC by more than 2e-5 LSB
* against reltol=1e-4.
.option reltol=1e-3 trtol=1 klu

.control
set num_threads=1
save i(VLOAD) v(READY)
tran 10n 1770u 0 2u
wrdata balance.dat i(VLOAD) v(READY)
.endc
.end

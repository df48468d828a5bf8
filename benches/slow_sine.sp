* Skomon sine at FREQ 1, range 1, 10 kOhm, lean fixture

.include benches/lean_bench.spice

* Output buffer
XBUF VDDA 0 AOUT IBBUF PDA PDAB OUT buffer

* Electrode
RLOAD EL ELM 10k
VLOAD ELM CE 0

* One sequence at 5 kHz, released at 20 us
.include benches/slow_sine_lines.spice

* Loosen reltol as in the balance bench
.option reltol=1e-3 klu

.control
set num_threads=1
save v(OUT) i(VLOAD) v(READY)
tran 10n 440u 0 0.5u
wrdata slow_sine.dat v(OUT) i(VLOAD) v(READY)

* count the work for the CI cost report
rusage totiter equations traniter tranpoints accept rejected
.endc
.end

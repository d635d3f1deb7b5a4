* lewstim startup trace: the startup bench with supplies and trim code recorded
* ------------------------------------------------------------------------------
* startup_trace.sp    Startup bench with supplies and trim bits recorded
* ------------------------------------------------------------------------------
* The startup bench runs unchanged. ngspice joins this deck's .save and
* .control to its own, so the trace is written after its tables.

.include $ROOT/benches/startup.sp

.save v(vdd) v(vddd) v(t4p) v(t3p) v(t2p) v(t1p) v(t0p)

.control
let sig_t4 = v(t4p)
let sig_t3 = v(t3p)
let sig_t2 = v(t2p)
let sig_t1 = v(t1p)
let sig_t0 = v(t0p)
let sig_vdd = v(vdd)
let sig_vddd = v(vddd)
wrdata trace.txt sig_vdd sig_vddd sig_t4 sig_t3 sig_t2 sig_t1 sig_t0
.endc

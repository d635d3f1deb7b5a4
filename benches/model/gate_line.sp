* lewstim model gate line: replica current after a trim step
* ------------------------------------------------------------------------------
* gate_line.sp    Gate line settling after a trim change
* ------------------------------------------------------------------------------

.include ../static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota
.csparam supply={vdd}
.csparam vcm={0.55*vdd}
.save i(vrep)

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- calibration state
* code 63, park1 (P1 and N1), replica on into the comparator's reset level
alter vn2 dc = 0
alter vn1 dc = $&supply
alter vre dc = $&supply
alter vrep dc = $&vcm

* ---------------------------------------------------------------- trial bit
* The first SAR step, trim 16 to 24, with a 5 ns edge.
alter vtrim pwl = [ 0 16 0.5e-6 16 0.505e-6 24 ]
option method=gear reltol=1e-4
tran 2n 1.5u 0 10n
let irep = -i(vrep)
wrdata gate_line.txt irep
.endc

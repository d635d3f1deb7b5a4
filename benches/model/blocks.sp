* lewstim model blocks: DAC and trim weights, replica ratio, compliance knee
* ------------------------------------------------------------------------------
* blocks.sp    Static figures of the sink for the channel model
* ------------------------------------------------------------------------------

.include ../static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota
.csparam supply={vdd}
.csparam vcm={0.55*vdd}

* ---------------------------------------------------------------- stage drive
* One dc sweep of vstage walks the sink through the states below. Each input
* is moved by a current into its gate node behind the fixture's 1 kOhm, so
* that its gate ramps from one rail to the other over one stage. A unit that
* turns off, or a code that changes in one step, makes its point need gmin
* stepping at ten times the cost, so DAC and trim bits only ever turn on.
*
*   stage   0          trim 0, half off, code 0, phase A into 1 kOhm
*           1 to 6     code bits 0 to 5 on: code 1, 3, 7, 15, 31, 63
*           7          trim bit 4 on: the reset code 16
*           8          replica on
*           9, 10      N1 on, then N2 off: park1
*          11, 12      N2 on, then N1 off: phase A again
*          13          replica off
*          14          half on
*          15 to 18    trim bits 0 to 3 on: trim 17, 19, 23, 31
.func ramp(stage, start) {min(max(stage - start, 0), 1)}
.func pulse(stage, start, stop) {ramp(stage, start) - ramp(stage, stop)}
.param drive={vdd/1k}
Vstage stage 0 0
Bdc0   0 c0  i = {drive}*ramp(v(stage), 0)
Bdc1   0 c1  i = {drive}*ramp(v(stage), 1)
Bdc2   0 c2  i = {drive}*ramp(v(stage), 2)
Bdc3   0 c3  i = {drive}*ramp(v(stage), 3)
Bdc4   0 c4  i = {drive}*ramp(v(stage), 4)
Bdc5   0 c5  i = {drive}*ramp(v(stage), 5)
Bdt4   0 t4  i = {drive}*ramp(v(stage), 6)
Bdre   0 re  i = {drive}*pulse(v(stage), 7, 12)
Bdn1   0 n1  i = {drive}*pulse(v(stage), 8, 11)
Bdn2   0 n2  i = -{drive}*pulse(v(stage), 9, 10)
Bdhf   0 hf  i = {drive}*ramp(v(stage), 13)
Bdt0   0 t0  i = {drive}*ramp(v(stage), 14)
Bdt1   0 t1  i = {drive}*ramp(v(stage), 15)
Bdt2   0 t2  i = {drive}*ramp(v(stage), 16)
Bdt3   0 t3  i = {drive}*ramp(v(stage), 17)

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- stages
* The replica's drain sits at the comparator's reset level. Steps of a
* tenth of a stage, because a quarter needed gmin stepping at the end of
* most ramps.
alter vtrim dc = 0
alter vcode dc = 0
alter vrep dc = $&vcm
dc vstage 0 18 0.1
let iout = i(vmeter)
let irep = -i(vrep)
wrdata stages.txt iout irep
destroy

* ---------------------------------------------------------------- compliance
* The cell voltage takes headroom from the sink and bridge, at full scale and
* at code 32, trim 16, phase A into 1 kOhm.
let first = supply - 1.8
alter vtrim dc = 16
alter vcode dc = 63
dc vcell $&first $&supply 0.03
let iout = i(vmeter)
wrdata knee_code63.txt iout
destroy
alter vcode dc = 32
dc vcell $&first $&supply 0.03
let iout = i(vmeter)
wrdata knee_code32.txt iout
destroy
.endc

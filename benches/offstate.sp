* lewstim offstate: electrode discharge through the bridge in the off state

.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

* A pulse leaves the electrode near vdd, so a weak pull-up holds its common
* mode there and only the off state's own path can bring it down.
Rcm    e1    vdd   10meg

* 1 GOhm of junction leakage keeps the sink node defined when every device on
* it is off, which the PSP model otherwise leaves singular.
Rleak  sink  0     1g
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* off: N1, N2 and the discharge device on, sink and high side off, code 0
alter vse dc = 0
alter vcode dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vn1 dc = $&supply
alter vn2 dc = $&supply
alter vds dc = $&supply

* 0.2 V left on the electrode, both polarities
let row = vector(1)
let ipos = vector(1)
let ineg = vector(1)
alter vcell dc = 0.2
op
let ipos[0] = -i(vmeter)
destroy
alter vcell dc = -0.2
op
let ineg[0] = i(vmeter)
destroy
setscale row
wrdata offstate.txt ipos ineg
rusage totiter traniter
.endc

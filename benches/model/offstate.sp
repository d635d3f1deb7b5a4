* lewstim model off state: electrode short through the bridge
* ------------------------------------------------------------------------------
* offstate.sp    Bridge short in the off state
* ------------------------------------------------------------------------------
* The bridge alone: in this state the cascode on its sink port is off, so
* the core adds nothing to the path. The whole fixture reached this operating
* point only through ngspice's transient fallback, at up to 150 s.

Vdd    vdd   0     {vdd}
Vgp1   sp1   0     0
Vgp2   sp2   0     0
Vgn1   sn1   0     {vdd}
Vgn2   sn2   0     {vdd}
Vds    sds   0     {vdd}
Rp1    sp1   p1    1k
Rp2    sp2   p2    1k
Rn1    sn1   n1    1k
Rn2    sn2   n2    1k
Rds    sds   ds    1k
Xbridge vdd 0 e1 e2 sink p1 p2 n1 n2 ds lewstim_hbridge

* ---------------------------------------------------------------- electrode
* 0.2 V left on the series capacitor
Vmeter e1    em    0
Rload  em    ec    1k
Vcell  ec    e2    0.2

.control
set wr_singlescale
set wr_vecnames
op
let ioff = -i(vmeter)
let row = vector(1)
setscale row
wrdata offstate.txt ioff
.endc

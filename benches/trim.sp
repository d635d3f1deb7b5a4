* lewstim trim: full-scale load current for trim codes 0 to 31, half off, phase A into 1 kOhm
.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

.control
set wr_singlescale
set wr_vecnames
dc vtrim 0 31 1
let iout = i(vmeter)
wrdata trim.txt iout
.endc

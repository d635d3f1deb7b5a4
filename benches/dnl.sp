* lewstim dnl: load current for codes 0 to 63 at the reset trim code, phase A into 1 kOhm
.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let iout = i(vmeter)
wrdata dnl.txt iout
.endc

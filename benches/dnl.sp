* lewstim dnl: load current for codes 0 to 63 at the reset trim code, phase A into 1 kOhm
.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

.control
set wr_singlescale
set wr_vecnames

* sweep in sixteenths, keep the integer codes
dc vcode 0 63 0.0625
let sweep_current = i(vmeter)
let iout = vector(64)
let index = 0
while index < 64
  let iout[index] = sweep_current[16*index]
  let index = index + 1
end
let dac_code = vector(64)
setscale dac_code
wrdata dnl.txt iout
rusage totiter traniter
.endc

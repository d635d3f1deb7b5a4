* lewstim trim: full-scale load current for trim codes 0 to 31, half off, phase A into 1 kOhm
.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

.control
set wr_singlescale
set wr_vecnames

* sweep in sixteenths, keep the integer codes
dc vtrim 0 31 0.0625
let sweep_current = i(vmeter)
let iout = vector(32)
let index = 0
while index < 32
  let iout[index] = sweep_current[16*index]
  let index = index + 1
end
let trim_code = vector(32)
setscale trim_code
wrdata trim.txt iout
rusage totiter traniter
.endc

* lewstim trim: full-scale load current for trim codes 0 to 31, half off
.include static_sink.inc
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
let code = vector(32)
let iout = vector(32)
let k = 0
while k < 32
  let h0 = supply*(floor(k/1) - 2*floor(k/2))
  let h1 = supply*(floor(k/2) - 2*floor(k/4))
  let h2 = supply*(floor(k/4) - 2*floor(k/8))
  let h3 = supply*(floor(k/8) - 2*floor(k/16))
  let h4 = supply*floor(k/16)
  alter vt0 dc = $&h0
  alter vt1 dc = $&h1
  alter vt2 dc = $&h2
  alter vt3 dc = $&h3
  alter vt4 dc = $&h4
  op
  let iout[k] = i(vmeter)
  destroy
  let k = k + 1
end
setscale code
wrdata trim.txt iout
echo "trim_codes = $&k"
.endc

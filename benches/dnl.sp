* lewstim dnl: load current for codes 0 to 63 at the reset trim code
.include static_sink.inc
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
let code = vector(64)
let iout = vector(64)
let k = 0
while k < 64
  let h0 = supply*(floor(k/1) - 2*floor(k/2))
  let h1 = supply*(floor(k/2) - 2*floor(k/4))
  let h2 = supply*(floor(k/4) - 2*floor(k/8))
  let h3 = supply*(floor(k/8) - 2*floor(k/16))
  let h4 = supply*(floor(k/16) - 2*floor(k/32))
  let h5 = supply*(floor(k/32))
  alter vc0 dc = $&h0
  alter vc1 dc = $&h1
  alter vc2 dc = $&h2
  alter vc3 dc = $&h3
  alter vc4 dc = $&h4
  alter vc5 dc = $&h5
  op
  let iout[k] = i(vmeter)
  destroy
  let k = k + 1
end
setscale code
wrdata dnl.txt iout
echo "dnl_codes = $&k"
.endc

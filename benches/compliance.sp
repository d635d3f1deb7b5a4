* lewstim compliance: full scale into 100 Ohm and 2 kOhm, both phases
.include static_sink.inc
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* trim nearest 1.008 mA, phase A into 100 Ohm
alter rload = 100
let best = vector(2)
let error = vector(2) + 1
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
  if abs(i(vmeter) - 1.008e-3) < error[0]
    let error[0] = abs(i(vmeter) - 1.008e-3)
    let best[0] = k
  end
  destroy
  let k = k + 1
end
let h0 = supply*(floor(best[0]/1) - 2*floor(best[0]/2))
let h1 = supply*(floor(best[0]/2) - 2*floor(best[0]/4))
let h2 = supply*(floor(best[0]/4) - 2*floor(best[0]/8))
let h3 = supply*(floor(best[0]/8) - 2*floor(best[0]/16))
let h4 = supply*floor(best[0]/16)
alter vt0 dc = $&h0
alter vt1 dc = $&h1
alter vt2 dc = $&h2
alter vt3 dc = $&h3
alter vt4 dc = $&h4
let chosen = best[0]
echo "compliance_trim = $&chosen"

* phase A, P1 and N2
let row = vector(1)
let ia_low = vector(1)
let ia_high = vector(1)
let ib_low = vector(1)
let ib_high = vector(1)
alter rload = 100
op
let ia_low[0] = i(vmeter)
destroy
alter rload = 2k
op
let ia_high[0] = i(vmeter)
destroy

* phase B, P2 and N1
alter vp1 dc = 0
alter vn2 dc = 0
alter vp2 dc = $&supply
alter vn1 dc = $&supply
alter rload = 100
op
let ib_low[0] = -i(vmeter)
destroy
alter rload = 2k
op
let ib_high[0] = -i(vmeter)
destroy

setscale row
wrdata compliance.txt ia_low ia_high ib_low ib_high
.endc

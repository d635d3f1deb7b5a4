* lewstim compliance: full scale into 100 Ohm and 2 kOhm, both phases, trim nearest 1.008 mA
.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* trim nearest 1.008 mA, phase A into 100 Ohm, swept in sixteenths
alter rload = 100
dc vtrim 0 31 0.0625
let miss = abs(i(vmeter) - 1.008e-3)
let best = vector(2)
let k = 1
while k < 32
  if miss[16*k] < miss[16*best[0]]
    let best[0] = k
  end
  let k = k + 1
end
let chosen = best[0]
alter vtrim dc = $&chosen
echo "compliance_trim = $&chosen"
destroy

* phase A (P1, N2) then phase B (P2, N1), each into 100 Ohm and 2 kOhm
let row = vector(1)
let ia_low = vector(1)
let ia_high = vector(1)
let ib_low = vector(1)
let ib_high = vector(1)
alter rload = 100
op
let ia_low[0] = i(vmeter)
alter rload = 2k
op
let ia_high[0] = i(vmeter)
alter vp1 dc = 0
alter vn2 dc = 0
alter vp2 dc = $&supply
alter vn1 dc = $&supply
alter rload = 100
op
let ib_low[0] = -i(vmeter)
alter rload = 2k
op
let ib_high[0] = -i(vmeter)
setscale row
wrdata compliance.txt ia_low ia_high ib_low ib_high
rusage totiter traniter
.endc

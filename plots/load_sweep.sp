* lewstim load sweep: full-scale current against load resistance, both phases
* ------------------------------------------------------------------------------
* load_sweep.sp    Full-scale current against load resistance
* ------------------------------------------------------------------------------
* Code 63 at the trim code that the compliance bench chooses, and the load
* swept from 100 Ohm to 4 kOhm in each phase.

.include $ROOT/benches/static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- trim choice
* The same search as the compliance bench: trim nearest 1.008 mA, phase A
* into 100 Ohm.
alter rload = 100
dc vtrim 0 31 1
let miss = abs(i(vmeter) - 1.008e-3)
let best = vector(2)
let k = 1
while k < 32
  if miss[k] < miss[best[0]]
    let best[0] = k
  end
  let k = k + 1
end
let chosen = best[0]
alter vtrim dc = $&chosen
echo "load_sweep_trim = $&chosen"

* ---------------------------------------------------------------- phase A (P1, N2)
dc rload 100 4000 25
let ia = i(vmeter)
set phase_a = $curplot

* ---------------------------------------------------------------- phase B (P2, N1)
alter vp1 dc = 0
alter vn2 dc = 0
alter vp2 dc = $&supply
alter vn1 dc = $&supply
dc rload 100 4000 25
let ib = -i(vmeter)
let ia = {$phase_a}.ia
wrdata load_sweep.txt ia ib
.endc

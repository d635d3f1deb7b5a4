* ------------------------------------------------------------------------------
* stability.sp    Sink regulation loop gain by double injection
* ------------------------------------------------------------------------------

* KLU: Sparse 1.3 fails the operating point of the bridge interlock
.option klu

.param ibias_scale=1
.csparam supply={vdd}

* ---------------------------------------------------------------- supplies and bias
vdd    vdd   0     {vdd}
ibias  vdd   ibias {10u*ibias_scale}
vicmp  vdd   ib_cmp 0
vrep   rep   0     {vdd/2}

* ---------------------------------------------------------------- logic inputs
* trim 16 with half off, code 63 until the control block changes it, phase A
vt4    st4   0     {vdd}
vt3    st3   0     0
vt2    st2   0     0
vt1    st1   0     0
vt0    st0   0     0
vhf    shf   0     0
vc5    sc5   0     {vdd}
vc4    sc4   0     {vdd}
vc3    sc3   0     {vdd}
vc2    sc2   0     {vdd}
vc1    sc1   0     {vdd}
vc0    sc0   0     {vdd}
vse    sse   0     {vdd}
vre    sre   0     0
vp1    sp1   0     {vdd}
vp2    sp2   0     0
vn1    sn1   0     0
vn2    sn2   0     {vdd}
vds    sds   0     0
rt4    st4   t4    1k
rt3    st3   t3    1k
rt2    st2   t2    1k
rt1    st1   t1    1k
rt0    st0   t0    1k
rhf    shf   hf    1k
rc5    sc5   c5    1k
rc4    sc4   c4    1k
rc3    sc3   c3    1k
rc2    sc2   c2    1k
rc1    sc1   c1    1k
rc0    sc0   c0    1k
rse    sse   se    1k
rre    sre   re    1k
rp1    sp1   p1    1k
rp2    sp2   p2    1k
rn1    sn1   n1    1k
rn2    sn2   n2    1k
rds    sds   ds    1k

* ---------------------------------------------------------------- loop under test
xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 se re cg x sink rep vxref ib_ota ib_cmp lewstim_core
xota   vdd 0 vxref x out ib_ota se lewstim_ota
xbr    vdd 0 e1 e2 sink p1 p2 n1 n2 ds lewstim_hbridge
xce1   e1    0     cparasitic c=0.3p
xce2   e2    0     cparasitic c=0.3p
rload  e1    e2    100

* Probe between the OTA output and the cascode gate: vprb carries the
* voltage injection, iprb the current injection into the OTA side.
vprb   cg    out   dc 0 ac 1
iprb   0     out   dc 0 ac 0

.control
set num_threads=1
save v(out) v(cg) i(vprb)

let codes = vector(2)
let codes[0] = 1
let codes[1] = 63
let loads = vector(2)
let loads[0] = 100
let loads[1] = 2000
let pm = vector(4)
let fc = vector(4)
let failed = 0
let worst = 180

let n = 0
while n < 4
  let code = codes[floor(n/2)]
  let load = loads[n - 2*floor(n/2)]
  let h0 = supply*(floor(code/1)  - 2*floor(code/2))
  let h1 = supply*(floor(code/2)  - 2*floor(code/4))
  let h2 = supply*(floor(code/4)  - 2*floor(code/8))
  let h3 = supply*(floor(code/8)  - 2*floor(code/16))
  let h4 = supply*(floor(code/16) - 2*floor(code/32))
  let h5 = supply*floor(code/32)
  alter vc0 dc = $&h0
  alter vc1 dc = $&h1
  alter vc2 dc = $&h2
  alter vc3 dc = $&h3
  alter vc4 dc = $&h4
  alter vc5 dc = $&h5
  alter rload = $&load

  * voltage injection
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 20 100 1g
  let tv = -v(out)/v(cg)
  set vplot = $curplot

  * current injection
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 20 100 1g
  let ti = (1 + i(vprb))/(-i(vprb))
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * a failed measure keeps its old value, so each starts at -1
  let fx = -1
  let phx = -1
  meas ac fx when tdb=0 fall=1
  meas ac phx find tph when tdb=0 fall=1
  let gdc = tdb[0]
  let phdc = tph[0]
  if fx < 0
    let failed = failed + 1
  else
    let pm[n] = 180 + phx
    let fc[n] = fx
  end
  if abs(phdc) > 10
    let failed = failed + 1
  end
  echo "case code $&code load $&load: gain $&gdc dB, dc phase $&phdc, crossover $&fx Hz"
  let n = n + 1
end

echo "failed_measures = $&failed"
let pm1a = pm[0]
let pm1b = pm[1]
let pm63a = pm[2]
let pm63b = pm[3]
let worst = vecmin(pm)
let fc1 = fc[0]/1e6
let fc63 = fc[2]/1e6
echo "pm_code1_100 = $&pm1a"
echo "pm_code1_2k = $&pm1b"
echo "pm_code63_100 = $&pm63a"
echo "pm_code63_2k = $&pm63b"
echo "crossover_code1_mhz = $&fc1"
echo "crossover_code63_mhz = $&fc63"
if failed = 0
  echo "phase_margin_deg = $&worst"
end
.endc
.end

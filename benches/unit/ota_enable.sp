* ------------------------------------------------------------------------------
* ota_enable.sp    Sink loop settling after the enable rises
* ------------------------------------------------------------------------------

.param ibias_scale=1
.csparam supply={vdd}

* ---------------------------------------------------------------- supplies and bias
vdd    vdd   0     {vdd}
ibias  vdd   ibias {10u*ibias_scale}
vicmp  vdd   ib_cmp 0
vrep   rep   0     {vdd/2}

* ---------------------------------------------------------------- logic inputs
* trim 16 with half off, code 63 until the control block changes it, phase A,
* sink enabled at 1 us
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
vse    sse   0     pwl(0 0 1u 0 1.01u {vdd})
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

* ---------------------------------------------------------------- channel into 1 kOhm
xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 se re cg x sink rep vxref ib_ota ib_cmp lewstim_core
xota   vdd 0 vxref x cg ib_ota se lewstim_ota
xbr    vdd 0 e1 e2 sink p1 p2 n1 n2 ds lewstim_hbridge
xce1   e1    0     cparasitic c=0.3p
xce2   e2    0     cparasitic c=0.3p
vmeter e1    em    0
rload  em    e2    1k

.control
set num_threads=1
save i(vmeter) v(cg)
let settle = vector(2)
let failed = 0

* code 63, then code 1
let n = 0
while n < 2
  if n = 1
    alter vc5 dc = 0
    alter vc4 dc = 0
    alter vc3 dc = 0
    alter vc2 dc = 0
    alter vc1 dc = 0
  end
  tran 5n 8u
  meas tran ifinal find i(vmeter) at=8u
  let err = abs(i(vmeter) - ifinal)/ifinal
  let tset = -1
  meas tran tset when err=0.01 cross=last from=1u
  if tset < 0
    let failed = failed + 1
  else
    let settle[n] = (tset - 1u)*1e6
  end
  let n = n + 1
end

echo "failed_measures = $&failed"
let s63 = settle[0]
let s1 = settle[1]
let worst = vecmax(settle)
echo "settle_us_code63 = $&s63"
echo "settle_us_code1 = $&s1"
if failed = 0
  echo "enable_settle_us = $&worst"
end
.endc
.end

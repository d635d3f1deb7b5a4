* ------------------------------------------------------------------------------
* hbridge_ron.sp    Bridge switch on-resistance at 1 mA
* ------------------------------------------------------------------------------

.param vsink=0.65

* KLU: Sparse 1.3 fails the operating point of the interlock loop with a P on
.option klu

vdd    vdd  0    {vdd}
von    on   0    {vdd}
voff   off  0    0

* Each on switch draws about 1 mA through 1 kOhm from a source placed
* 1.03 V beyond it, and the current is measured rather than forced.
vlo    lo   0    {vdd - 1.03}
vhi    hi   0    {vsink + 1.03}

* phase A copy: P1 and N2
vska   ska  0    {vsink}
vma1   ea1  ma1  0
rla1   ma1  lo   1k
vma2   hi   ma2  0
rla2   ma2  ea2  1k
xa     vdd 0 ea1 ea2 ska on off off on off lewstim_hbridge

* phase B copy: P2 and N1
vskb   skb  0    {vsink}
vmb2   eb2  mb2  0
rlb2   mb2  lo   1k
vmb1   hi   mb1  0
rlb1   mb1  eb1  1k
xb     vdd 0 eb1 eb2 skb off on on off off lewstim_hbridge

.control
set num_threads=1
save v(vdd) v(ea1) v(ea2) v(eb1) v(eb2) v(ska) v(skb) i(vma1) i(vma2) i(vmb1) i(vmb2)
op
let ron_p1 = (v(vdd) - v(ea1))/i(vma1)
let ron_n2 = (v(ea2) - v(ska))/i(vma2)
let ron_p2 = (v(vdd) - v(eb2))/i(vmb2)
let ron_n1 = (v(eb1) - v(skb))/i(vmb1)
let imin_ma = 1e3*min(min(i(vma1), i(vma2)), min(i(vmb1), i(vmb2)))
echo "test_current_ma = $&imin_ma"
let ron_p = max(ron_p1, ron_p2)
let ron_n = max(ron_n1, ron_n2)
echo "ron_p1_ohm = $&ron_p1"
echo "ron_p2_ohm = $&ron_p2"
echo "ron_n1_ohm = $&ron_n1"
echo "ron_n2_ohm = $&ron_n2"
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
.endc
.end

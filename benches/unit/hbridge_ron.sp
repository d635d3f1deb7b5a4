* ------------------------------------------------------------------------------
* hbridge_ron.sp    Bridge switch on-resistance at 1 mA
* ------------------------------------------------------------------------------

.param vsink=0.65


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

* phase A copy for the input capacitance, each input from its own source
vska3  skc  0    {vsink}
rlc    ec1  ec2  1k
vcp1   cp1  0    dc {vdd} ac 0
vcp2   cp2  0    dc 0     ac 0
vcn1   cn1  0    dc 0     ac 0
vcn2   cn2  0    dc {vdd} ac 0
vcds   cds  0    dc 0     ac 0
xc     vdd 0 ec1 ec2 skc cp1 cp2 cn1 cn2 cds lewstim_hbridge

* unloaded copies on their own supplies for the static current, off and A
vddo   vddo 0    {vdd}
vddq   vddq 0    {vdd}
xo     vddo 0 eo1 eo2 sko off off on on on lewstim_hbridge
xq     vddq 0 eq1 eq2 skq on off off on off lewstim_hbridge
vsko   sko  0    0
vskq   skq  0    0

.control
set num_threads=1
save i(vddo) i(vddq) v(vdd) v(ea1) v(ea2) v(eb1) v(eb2) v(ska) v(skb) i(vma1) i(vma2) i(vmb1) i(vmb2) i(vcp1) i(vcp2) i(vcn1) i(vcn2) i(vcds)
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

* static supply current, from a transient
tran 1n 1u
meas tran ioff find i(vddo) at=0.9u
meas tran ia find i(vddq) at=0.9u
let istat = -1e9*min(ioff, ia)
echo "static_current_na = $&istat"

* input capacitance at 10 MHz, one input at a time
setplot op1
set dcplot = $curplot
foreach src vcp1 vcp2 vcn1 vcn2 vcds
  alter $src acmag = 1
  ac lin 1 10meg 10meg
  let cin = abs(imag(i($src)))/(2*pi*10meg)*1e15
  set acplot = $curplot
  setplot $dcplot
  let cin_$src = {$acplot}.cin
  alter $src acmag = 0
end
let cmax = max(max(max(cin_vcp1, cin_vcp2), max(cin_vcn1, cin_vcn2)), cin_vcds)
echo "input_cap_gp1_ff = $&cin_vcp1"
echo "input_cap_gn1_ff = $&cin_vcn1"
echo "input_cap_dis_ff = $&cin_vcds"
echo "input_cap_max_ff = $&cmax"
.endc
.end

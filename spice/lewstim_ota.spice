* ------------------------------------------------------------------------------
* lewstim_ota.spice    Folded-cascode OTA for the sink loop
* ------------------------------------------------------------------------------

.subckt lewstim_ota vdd vss inp inn out ib en

* ---------------------------------------------------------------- enable
xmei    enb  en   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xmeip   enb  en   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance

* The reference diode is parted from the ib pin while disabled, so the core's
* 5 uA sink pulls ib to vss and no branch carries current.
xmsw    ib   enb  vbp  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ series switch, drop not seen by the diode
xmpb    vbp  en   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ pull-up, off state only
xmpn    vbn  enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ pull-down, off state only
xmpc    vcn  enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ pull-down, off state only
xmpp    vcp  en   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ pull-up, off state only
xmpm    pm   en   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ pull-up, off state only
xmcl    out  enb  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ output clamp, turns the cascode off within 10 ns

* ---------------------------------------------------------------- bias from ib
xmb0    vbp  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ reference diode, 5 uA, unit
xmb1    vbn  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ 5 uA, one unit
xmb2    vbn  vbn  vss  vss  sg13_hv_nmos w=5u   l=2u    ng=1  $ sink diode, half of a folding sink
xmb3    vcn  vbp  vdd  vdd  sg13_hv_pmos w=2u   l=2u    ng=1  $ 2.5 uA, half unit
xmb4    vcn  vcn  vss  vss  sg13_hv_nmos w=1u   l=3u    ng=1  $ narrow diode sets the fold nodes near 0.3 V
xmb5    vcp  vbn  vss  vss  sg13_hv_nmos w=2.5u l=2u    ng=1  $ 2.5 uA, half of the sink diode
xmb6    vcp  vcp  vdd  vdd  sg13_hv_pmos w=1u   l=3u    ng=1  $ narrow diode keeps the mirror in saturation

* ---------------------------------------------------------------- input pair
xmt     tail vbp  vdd  vdd  sg13_hv_pmos w=8u   l=2u    ng=2  $ tail, 10 uA, two units
xm1     fa   inp  tail tail sg13_hv_pmos w=32u  l=0.5u  ng=4  $ weak inversion for gm, 1.6 mV offset sigma
xm2     fb   inn  tail tail sg13_hv_pmos w=32u  l=0.5u  ng=4  $ matched to xm1

* ---------------------------------------------------------------- folding sinks and cascodes
xmn1    fa   vbn  vss  vss  sg13_hv_nmos w=10u  l=2u    ng=2  $ 10 uA, tail plus branch
xmn2    fb   vbn  vss  vss  sg13_hv_nmos w=10u  l=2u    ng=2  $ matched to xmn1
xmc1    pm   vcn  fa   vss  sg13_hv_nmos w=10u  l=1u    ng=1  $ 5 uA branch, low overdrive for swing
xmc2    out  vcn  fb   vss  sg13_hv_nmos w=10u  l=1u    ng=1  $ matched to xmc1

* ---------------------------------------------------------------- wide-swing PMOS mirror
xmp1    sa   pm   vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ 5 uA, long for output resistance
xmp2    sb   pm   vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ matched to xmp1
xmpc1   pm   vcp  sa   vdd  sg13_hv_pmos w=8u   l=1u    ng=1  $ cascode, low overdrive for swing
xmpc2   out  vcp  sb   vdd  sg13_hv_pmos w=8u   l=1u    ng=1  $ matched to xmpc1

* ---------------------------------------------------------------- compensation
xcc     out  vss  cap_cmim w=46u l=46u                         $ 3.2 pF dominant pole, loop crossover near 3.3 MHz

.ends lewstim_ota

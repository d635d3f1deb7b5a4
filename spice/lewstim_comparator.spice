* ------------------------------------------------------------------------------
* lewstim_comparator.spice    Integrating current comparator for calibration
* ------------------------------------------------------------------------------

.subckt lewstim_comparator vdd vss in clk rst en ib out

* ---------------------------------------------------------------- control logic
xmei    enb   en    vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ logic, minimum
xmeip   enb   en    vdd   vdd  sg13_hv_pmos w=1u   l=0.4u   $ logic, 2x for balance
xmri    rstb  rst   vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ logic, minimum
xmrip   rstb  rst   vdd   vdd  sg13_hv_pmos w=1u   l=0.4u   $ logic, 2x for balance

* The latch clock is gated by en, so a disabled comparator stays precharged
* and the output latch can be forced low.
xmga    ckb   clk   gn    vss  sg13_hv_nmos w=1u   l=0.45u  $ nand, series pair doubled
xmgb    gn    en    vss   vss  sg13_hv_nmos w=1u   l=0.45u  $ nand, series pair doubled
xmgc    ckb   clk   vdd   vdd  sg13_hv_pmos w=1u   l=0.4u   $ nand, minimum balanced
xmgd    ckb   en    vdd   vdd  sg13_hv_pmos w=1u   l=0.4u   $ nand, minimum balanced
xmgi    ck    ckb   vss   vss  sg13_hv_nmos w=1u   l=0.45u  $ drives the latch tail and precharge
xmgp    ck    ckb   vdd   vdd  sg13_hv_pmos w=2u   l=0.4u   $ drives the latch tail and precharge

* ---------------------------------------------------------------- bias from ib
xmbd    ib    ib    vdd   vdd  sg13_hv_pmos w=4u   l=2u     $ reference diode, 5 uA, about 1.1 V
xmbu    ib    en    vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u   $ holds the mirror off while disabled
xmbm    bn    ib    vdd   vdd  sg13_hv_pmos w=4u   l=2u     $ 5 uA, one unit
xmbn    bn    bn    vss   vss  sg13_hv_nmos w=2u   l=2u     $ sink diode, 0.3 V overdrive
xmbo    bn    enb   vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ pull-down, off state only

* ---------------------------------------------------------------- vcm divider
* Thevenin resistance about 25 kOhm keeps in within 0.6 V of vcm while the
* switch absorbs 15 uA during reset.
xmvh    vtop  enb   vdd   vdd  sg13_hv_pmos w=4u   l=0.4u   $ header, under 1 kOhm
xrt     vtop  vcm   vss   rhigh w=1u l=32u                  $ 45 kOhm, upper leg
xrb     vcm   vss   vss   rhigh w=1u l=39u                  $ 55 kOhm, vcm = 0.55 vdd

* ---------------------------------------------------------------- reset switch and integrator
* The complementary switch cancels most of its channel charge, and half-size
* dummies on the in side take up the rest. vcm carries the same capacitance
* as in, because the latch kickback reaches both preamp inputs and a bare
* divider tap turned it into a 15 nA offset.
xmsn    in    rst   vcm   vss  sg13_hv_nmos w=1u   l=0.45u  $ small, charge of about 2 fC
xmsp    in    rstb  vcm   vdd  sg13_hv_pmos w=2u   l=0.4u   $ 2x the nmos for equal charge
xmdn    in    rstb  in    vss  sg13_hv_nmos w=0.5u l=0.45u  $ dummy, half of xmsn
xmdp    in    rst   in    vdd  sg13_hv_pmos w=1u   l=0.4u   $ dummy, half of xmsp
xmpd    in    enb   vss   vss  sg13_hv_nmos w=0.5u l=1u     $ pull-down, off state only
xci     in    vss   cap_cmim w=36.5u l=36.5u                $ 2 pF, 50 mV for 0.1 uA over 1 us
xcv     vcm   vss   cap_cmim w=36.5u l=36.5u                $ equal to xci, keeps kickback common-mode

* ---------------------------------------------------------------- preamplifier
xmpt    ptail bn    vss   vss  sg13_hv_nmos w=4u   l=2u     $ tail, 10 uA, two units of xmbn
xmpa    pin   in    ptail vss  sg13_hv_nmos w=20u  l=2u     $ 40 um2, 1.6 mV offset sigma
xmpb    pref  vcm   ptail vss  sg13_hv_nmos w=20u  l=2u     $ matched to xmpa
xmla    pin   pin   vdd   vdd  sg13_hv_pmos w=2u   l=2u     $ diode load, gain about 4
xmlb    pref  pref  vdd   vdd  sg13_hv_pmos w=2u   l=2u     $ matched to xmla

* ---------------------------------------------------------------- strongarm latch
* up_n falls when in is above vcm, down_n when it is below.
xmst    stail ck    vss   vss  sg13_hv_nmos w=2u   l=0.45u  $ tail switch
xmsa    sa    pref  stail vss  sg13_hv_nmos w=4u   l=1u     $ 4 um2, 1.2 mV offset sigma at the preamp input
xmsb    sb    pin   stail vss  sg13_hv_nmos w=4u   l=1u     $ matched to xmsa
xmxa    up_n  down_n sa   vss  sg13_hv_nmos w=1u   l=0.45u  $ cross-coupled, regenerative
xmxb    down_n up_n  sb   vss  sg13_hv_nmos w=1u   l=0.45u  $ matched to xmxa
xmya    up_n  down_n vdd  vdd  sg13_hv_pmos w=1u   l=0.4u   $ cross-coupled, regenerative
xmyb    down_n up_n  vdd  vdd  sg13_hv_pmos w=1u   l=0.4u   $ matched to xmya
xmra    up_n  ck    vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u   $ precharge
xmrb    down_n ck   vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u   $ precharge
xmrc    sa    ck    vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u   $ precharge of the inner node
xmrd    sb    ck    vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u   $ precharge of the inner node

* ---------------------------------------------------------------- output latch
* Equal inverters isolate the latch nodes from the state-dependent gate load
* of the NOR pair, which otherwise biases the decision towards the last one.
xmia    set   up_n  vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ isolation, equal on both sides
xmib    set   up_n  vdd   vdd  sg13_hv_pmos w=1u   l=0.4u   $ isolation, equal on both sides
xmic    clr   down_n vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ matched to xmia
xmid    clr   down_n vdd  vdd  sg13_hv_pmos w=1u   l=0.4u   $ matched to xmib

* NOR pair holds the last decision while the latch precharges. enb enters the
* upper gate, so a disabled comparator reads low.
xmqa    qp    clr   vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ nor3, minimum
xmqb    qp    qn    vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ nor3, minimum
xmqc    qp    enb   vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ nor3, minimum
xmqd    qp    clr   qa    vdd  sg13_hv_pmos w=2u   l=0.4u   $ nor3, series stack widened
xmqe    qa    qn    qb    vdd  sg13_hv_pmos w=2u   l=0.4u   $ nor3, series stack widened
xmqf    qb    enb   vdd   vdd  sg13_hv_pmos w=2u   l=0.4u   $ nor3, series stack widened
xmna    qn    set   vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ nor2, minimum
xmnb    qn    qp    vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ nor2, minimum
xmnc    qn    set   na    vdd  sg13_hv_pmos w=2u   l=0.4u   $ nor2, series stack widened
xmnd    na    qp    vdd   vdd  sg13_hv_pmos w=2u   l=0.4u   $ nor2, series stack widened
xmon    out   qn    vss   vss  sg13_hv_nmos w=1u   l=0.45u  $ output, drives the level shifter
xmop    out   qn    vdd   vdd  sg13_hv_pmos w=2u   l=0.4u   $ output, 2x for balance
.ends lewstim_comparator

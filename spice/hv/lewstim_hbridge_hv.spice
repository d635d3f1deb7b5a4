* ------------------------------------------------------------------------------
* lewstim_hbridge_hv.spice    Stacked output H-bridge with interlocked drivers
* ------------------------------------------------------------------------------

.subckt lewstim_hbridge_hv vdd vss vhv vsw e1 e2 sink gp1 gp2 gn1 gn2 dis

* ---------------------------------------------------------------- switches
* The high side runs in the domain [vsw, vhv] and the low side in [0, vdd],
* so no oxide or junction sees more than vdd while vhv rises to vdd + vsw.
xps1    hp1   pg1   vhv   vhv   sg13_hv_pmos w=300u l=0.4u  ng=30       $ Ps+Pc 55 Ohm at ss, 85 C, 2.35 V span
xpc1    e1    vsw   hp1   hp1   sg13_hv_pmos w=300u l=0.4u  ng=30       $ matched to xps1, own n-well
xps2    hp2   pg2   vhv   vhv   sg13_hv_pmos w=300u l=0.4u  ng=30       $ matched to xps1
xpc2    e2    vsw   hp2   hp2   sg13_hv_pmos w=300u l=0.4u  ng=30       $ matched to xps1, own n-well
xnc1    e1    vdd   ln1   ln1   sg13_hv_nmos w=100u l=0.45u ng=10       $ Nc+Ns 49 Ohm at ss with the sink at 0.65 V
xns1    ln1   ng1   sink  vss   sg13_hv_nmos w=100u l=0.45u ng=10       $ matched to xnc1
xnc2    e2    vdd   ln2   ln2   sg13_hv_nmos w=100u l=0.45u ng=10       $ matched to xnc1
xns2    ln2   ng2   sink  vss   sg13_hv_nmos w=100u l=0.45u ng=10       $ matched to xnc1
xd      sink  dg    vss   vss   sg13_hv_nmos w=10u  l=0.45u ng=1        $ discharge, about 200 Ohm, carries no pulse current

xisonc1 ln1   vdd   vss         isolbox l=14u w=16u
xisonc2 ln2   vdd   vss         isolbox l=14u w=16u

* ---------------------------------------------------------------- stack keepers
* An off switch leaves the node inside its stack with no path in some states.
* hp is held near vsw while Ps is off, ln at vdd while Ns is off. The hp
* keeper also draws its current through the load in park, so it is weak.
xkh1    vsw   vsw   hp1   hp1   sg13_hv_pmos w=0.3u l=40u   ng=1        $ 0.8 uA in park
xkh2    vsw   vsw   hp2   hp2   sg13_hv_pmos w=0.3u l=40u   ng=1        $ matched to xkh1
xkl1    ln1   ng1   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ off before Ns conducts
xkl2    ln2   ng2   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ matched to xkl1

* The interlock is a loop through both senses. In each legal static state a
* command input that is low (gp1 and gp2, or dis) cuts the loop with a series
* device instead of overriding it, because gmin and source stepping in ngspice
* fail on the loop otherwise. Every node inside a series stack also keeps a
* path of on devices to its rail in each static state, since a node cut off
* from both rails has almost no conductance in the PSP model.

* ---------------------------------------------------------------- Ps1 request
xi1n    g1b   gp1   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ input inverter for the tie-down
xi1p    g1b   gp1   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ input inverter for the tie-down
xa1n1   a1    gp1   a1s   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ NAND pull-down, two in series
xa1n2   a1s   dlow  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ NAND pull-down, two in series
xa1nt   a1s   g1b   vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ tie-down while gp1 is low, carries no current
xa1p1   a1    gp1   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND pull-up
xa1nb   a1    gp1   m1    vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ cuts the dlow pull-up while gp1 is low
xa1p2   m1    dlow  vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND pull-up, behind the cut
xa1pt   m1    gp1   vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ tie-up while gp1 is low, carries no current

xo1p    on1   a1    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ fast rise for turn-on
xo1n    o1r   a1    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ in series with xr1
xr1     on1   o1r   vss         rhigh        w=0.5u l=5u                $ 14 kOhm, with the capacitor sets the turn-off hold-off
xc1     on1   vss               cap_cmim     w=7u l=7u                  $ 75 fF

xb1n    b1    on1   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xb1p    b1    on1   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xc1n    c1    b1    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xc1p    c1    b1    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer

* ---------------------------------------------------------------- Ps1 shifter to [vsw, vhv]
* Each kick capacitor moves its z node down together with the x and y nodes
* below it, so the clamp never holds more than vdd while the pair flips. The
* x pull-ups are weak: a rising x then neither lifts its z node faster than
* the load nor rises ahead of its cascode drain, whose well it is. The
* cross-coupled pair and the keepers hold the state.
xx1an   x1a   c1    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ fast fall for the kick
xx1ap   x1a   c1    vdd   vdd   sg13_hv_pmos w=0.3u l=0.6u  ng=1        $ 50 uA, slow rise
xx1bn   x1b   b1    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ fast fall for the kick
xx1bp   x1b   b1    vdd   vdd   sg13_hv_pmos w=0.3u l=0.6u  ng=1        $ 50 uA, slow rise
xy1a    y1a   vdd   x1a   x1a   sg13_hv_nmos w=1u   l=0.45u ng=1        $ cascode, drain up to vhv
xy1b    y1b   vdd   x1b   x1b   sg13_hv_nmos w=1u   l=0.45u ng=1        $ cascode, drain up to vhv
xl1a    y1a   vsw   z1a   z1a   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ clamp, stronger than the cascode
xl1b    y1b   vsw   z1b   z1b   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ clamp, stronger than the cascode
xz1a    z1a   z1b   vhv   vhv   sg13_hv_pmos w=0.3u l=0.4u  ng=1        $ cross-coupled load, 75 uA, weaker than the cascode
xz1b    z1b   z1a   vhv   vhv   sg13_hv_pmos w=0.3u l=0.4u  ng=1        $ cross-coupled load, 75 uA, weaker than the cascode
xk1a    z1a   w1    vsw   vsw   sg13_hv_nmos w=0.3u l=4u    ng=1        $ 25 uA, takes z1a from vsw + Vtp to vsw
xk1b    z1b   pg1   vsw   vsw   sg13_hv_nmos w=0.3u l=4u    ng=1        $ 25 uA, gate on pg1, which the z1b edge cannot kick
xq1a    z1a   x1a               cap_cmim     w=6u l=6u                  $ 55 fF, lands z1a just above vsw
xq1b    z1b   x1b               cap_cmim     w=6u l=6u                  $ 55 fF, lands z1b just above vsw

xisoy1a x1a   vdd   vss         isolbox l=5u w=5u
xisoy1b x1b   vdd   vss         isolbox l=5u w=5u

* ---------------------------------------------------------------- Ps1 gate driver
* The final stage is sized for edges of about 2 ns. A faster turn-on steps
* the sink node up under both Ns gates, and a faster turn-off kicks a floating
* electrode above vhv.
xt1n    t1    z1b   vsw   vsw   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ buffer
xt1p    t1    z1b   vhv   vhv   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ buffer
xw1n    w1    t1    vsw   vsw   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xw1p    w1    t1    vhv   vhv   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xg1n    pg1   w1    vsw   vsw   sg13_hv_nmos w=1u   l=0.45u ng=1        $ 0.6 pF of Ps gate in 2 ns
xg1p    pg1   w1    vhv   vhv   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ 0.6 pF of Ps gate in 2 ns

* pg1 falling pulls hp1 below vsw through the Ps overlap before Ps conducts.
* w1 rises first and lifts hp1 through this capacitor.
xm1     hp1   w1    hp1   hp1   sg13_hv_pmos w=4u   l=1u    ng=1        $ MOS capacitor, 20 fF, above 0.3 of the Ps overlap

* ---------------------------------------------------------------- Ps1 sense
* The sense device has the gate, source and length of Ps, so its threshold
* sits just below vhv - Vtp. Its pull-down has a static gate, so the pg1
* edge cannot kick q1 past the rails.
xs1p    q1    pg1   vhv   vhv   sg13_hv_pmos w=10u  l=0.4u  ng=1        $ Ps1 below 0.15 mA once q1 falls
xs1n    q1    pg1   q1s   q1s   sg13_hv_nmos w=0.3u l=0.45u ng=1        $ switch, carries no current while Ps1 is on
xs1r    q1s   vhv   vsw   vsw   sg13_hv_nmos w=0.3u l=20u   ng=1        $ 5 uA, gate at vhv
xs1c    vhv   q1    vhv   vhv   sg13_hv_pmos w=3u   l=3u    ng=1        $ MOS capacitor, 40 fF, holds q1 against the pg1 edge
xv1n    q1b   q1    vsw   vsw   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ complement for the shifter
xv1p    q1b   q1    vhv   vhv   sg13_hv_pmos w=0.3u l=4u    ng=1        $ 8 uA, gives way while the request resets poff1

xisos1  q1s   vhv   vss         isolbox l=6u w=6u

* ---------------------------------------------------------------- Ps1 sense shifter to [0, vdd]
* The sense sets poff1 once Ps1 is off, and the request resets it before
* Ps1 turns on, so v1b never falls below poff1. While the two overlap,
* xv1p gives way and q1b falls to vsw + Vtp, where xd1b cuts off.
xd1b    v1b   vsw   q1b   q1b   sg13_hv_pmos w=8u   l=0.4u  ng=1        $ cascode, keeps v1b near q1b
xe1b    v1b   vdd   poff1 poff1 sg13_hv_nmos w=2u   l=0.45u ng=1        $ cascode, stops at vdd - Vtn
xf1r    poff1 c1    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ reset by the request, well before Ps1 conducts
xf1n    poff1 pfb1  vss   vss   sg13_hv_nmos w=0.3u l=40u   ng=1        $ 2.5 uA keeper, gives way to the sense
xf1p    poff1 pfb1  vdd   vdd   sg13_hv_pmos w=0.3u l=2u    ng=1        $ restores vdd, gives way to the reset
xh1n    pfb1  poff1 vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ latch inverter
xh1p    pfb1  poff1 vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ latch inverter

xisoe1  poff1 vdd   vss         isolbox l=6u w=6u
xisow1  vsw   vdd   vss         isolbox l=16u w=24u

* ---------------------------------------------------------------- Ps2 request
xi2n    g2b   gp2   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ input inverter for the tie-down
xi2p    g2b   gp2   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ input inverter for the tie-down
xa2n1   a2    gp2   a2s   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ NAND pull-down, two in series
xa2n2   a2s   dlow  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ NAND pull-down, two in series
xa2nt   a2s   g2b   vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ tie-down while gp2 is low, carries no current
xa2p1   a2    gp2   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND pull-up
xa2nb   a2    gp2   m2    vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ cuts the dlow pull-up while gp2 is low
xa2p2   m2    dlow  vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND pull-up, behind the cut
xa2pt   m2    gp2   vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ tie-up while gp2 is low, carries no current

xo2p    on2   a2    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ fast rise for turn-on
xo2n    o2r   a2    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ in series with xr2
xr2     on2   o2r   vss         rhigh        w=0.5u l=5u                $ 14 kOhm, with the capacitor sets the turn-off hold-off
xc2     on2   vss               cap_cmim     w=7u l=7u                  $ 75 fF

xb2n    b2    on2   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xb2p    b2    on2   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xc2n    c2    b2    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xc2p    c2    b2    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer

* ---------------------------------------------------------------- Ps2 shifter to [vsw, vhv]
* Each kick capacitor moves its z node down together with the x and y nodes
* below it, so the clamp never holds more than vdd while the pair flips. The
* x pull-ups are weak: a rising x then neither lifts its z node faster than
* the load nor rises ahead of its cascode drain, whose well it is. The
* cross-coupled pair and the keepers hold the state.
xx2an   x2a   c2    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ fast fall for the kick
xx2ap   x2a   c2    vdd   vdd   sg13_hv_pmos w=0.3u l=0.6u  ng=1        $ 50 uA, slow rise
xx2bn   x2b   b2    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ fast fall for the kick
xx2bp   x2b   b2    vdd   vdd   sg13_hv_pmos w=0.3u l=0.6u  ng=1        $ 50 uA, slow rise
xy2a    y2a   vdd   x2a   x2a   sg13_hv_nmos w=1u   l=0.45u ng=1        $ cascode, drain up to vhv
xy2b    y2b   vdd   x2b   x2b   sg13_hv_nmos w=1u   l=0.45u ng=1        $ cascode, drain up to vhv
xl2a    y2a   vsw   z2a   z2a   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ clamp, stronger than the cascode
xl2b    y2b   vsw   z2b   z2b   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ clamp, stronger than the cascode
xz2a    z2a   z2b   vhv   vhv   sg13_hv_pmos w=0.3u l=0.4u  ng=1        $ cross-coupled load, 75 uA, weaker than the cascode
xz2b    z2b   z2a   vhv   vhv   sg13_hv_pmos w=0.3u l=0.4u  ng=1        $ cross-coupled load, 75 uA, weaker than the cascode
xk2a    z2a   w2    vsw   vsw   sg13_hv_nmos w=0.3u l=4u    ng=1        $ 25 uA, takes z2a from vsw + Vtp to vsw
xk2b    z2b   pg2   vsw   vsw   sg13_hv_nmos w=0.3u l=4u    ng=1        $ 25 uA, gate on pg2, which the z2b edge cannot kick
xq2a    z2a   x2a               cap_cmim     w=6u l=6u                  $ 55 fF, lands z2a just above vsw
xq2b    z2b   x2b               cap_cmim     w=6u l=6u                  $ 55 fF, lands z2b just above vsw

xisoy2a x2a   vdd   vss         isolbox l=5u w=5u
xisoy2b x2b   vdd   vss         isolbox l=5u w=5u

* ---------------------------------------------------------------- Ps2 gate driver
* The final stage is sized for edges of about 2 ns. A faster turn-on steps
* the sink node up under both Ns gates, and a faster turn-off kicks a floating
* electrode above vhv.
xt2n    t2    z2b   vsw   vsw   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ buffer
xt2p    t2    z2b   vhv   vhv   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ buffer
xw2n    w2    t2    vsw   vsw   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xw2p    w2    t2    vhv   vhv   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xg2n    pg2   w2    vsw   vsw   sg13_hv_nmos w=1u   l=0.45u ng=1        $ 0.6 pF of Ps gate in 2 ns
xg2p    pg2   w2    vhv   vhv   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ 0.6 pF of Ps gate in 2 ns

* pg2 falling pulls hp2 below vsw through the Ps overlap before Ps conducts.
* w2 rises first and lifts hp2 through this capacitor.
xm2     hp2   w2    hp2   hp2   sg13_hv_pmos w=4u   l=1u    ng=1        $ MOS capacitor, 20 fF, above 0.3 of the Ps overlap

* ---------------------------------------------------------------- Ps2 sense
* The sense device has the gate, source and length of Ps, so its threshold
* sits just below vhv - Vtp. Its pull-down has a static gate, so the pg2
* edge cannot kick q2 past the rails.
xs2p    q2    pg2   vhv   vhv   sg13_hv_pmos w=10u  l=0.4u  ng=1        $ Ps2 below 0.15 mA once q2 falls
xs2n    q2    pg2   q2s   q2s   sg13_hv_nmos w=0.3u l=0.45u ng=1        $ switch, carries no current while Ps2 is on
xs2r    q2s   vhv   vsw   vsw   sg13_hv_nmos w=0.3u l=20u   ng=1        $ 5 uA, gate at vhv
xs2c    vhv   q2    vhv   vhv   sg13_hv_pmos w=3u   l=3u    ng=1        $ MOS capacitor, 40 fF, holds q2 against the pg2 edge
xv2n    q2b   q2    vsw   vsw   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ complement for the shifter
xv2p    q2b   q2    vhv   vhv   sg13_hv_pmos w=0.3u l=4u    ng=1        $ 8 uA, gives way while the request resets poff2

xisos2  q2s   vhv   vss         isolbox l=6u w=6u

* ---------------------------------------------------------------- Ps2 sense shifter to [0, vdd]
* The sense sets poff2 once Ps2 is off, and the request resets it before
* Ps2 turns on, so v2b never falls below poff2. While the two overlap,
* xv2p gives way and q2b falls to vsw + Vtp, where xd2b cuts off.
xd2b    v2b   vsw   q2b   q2b   sg13_hv_pmos w=8u   l=0.4u  ng=1        $ cascode, keeps v2b near q2b
xe2b    v2b   vdd   poff2 poff2 sg13_hv_nmos w=2u   l=0.45u ng=1        $ cascode, stops at vdd - Vtn
xf2r    poff2 c2    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ reset by the request, well before Ps2 conducts
xf2n    poff2 pfb2  vss   vss   sg13_hv_nmos w=0.3u l=40u   ng=1        $ 2.5 uA keeper, gives way to the sense
xf2p    poff2 pfb2  vdd   vdd   sg13_hv_pmos w=0.3u l=2u    ng=1        $ restores vdd, gives way to the reset
xh2n    pfb2  poff2 vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ latch inverter
xh2p    pfb2  poff2 vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1        $ latch inverter

xisoe2  poff2 vdd   vss         isolbox l=6u w=6u
xisow2  vsw   vdd   vss         isolbox l=16u w=24u

* ---------------------------------------------------------------- Ns1 driver
* Turn-on passes at once and turn-off waits for the RC node, which makes
* every low-side change make-before-break.
xi3n    k1    gn1   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ input inverter
xi3p    k1    gn1   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ input inverter
xo3p    h1    k1    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ fast rise for turn-on
xo3n    h1r   k1    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ in series with xr3
xr3     h1    h1r   vss         rhigh        w=0.5u l=20u               $ 55 kOhm, with xc3 sets the turn-off hold-off
xc3     h1    vss               cap_cmim     w=7u l=7u                  $ 75 fF
xb3n1   j1    h1    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ slow fall, Ns turns on over 2 ns
xb3p1   j1    h1    vdd   vdd   sg13_hv_pmos w=6u   l=0.4u  ng=1        $ fast rise, Ns turns off at once
xb3n2   ng1   j1    vss   vss   sg13_hv_nmos w=24u  l=0.45u ng=4        $ holds 0.25 pF of Ns gate against the sink step
xb3p2   ng1   j1    vdd   vdd   sg13_hv_pmos w=48u  l=0.4u  ng=6        $ holds 0.25 pF of Ns gate against the sink step

* ---------------------------------------------------------------- Ns2 driver
xi4n    k2    gn2   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ input inverter
xi4p    k2    gn2   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ input inverter
xo4p    h2    k2    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ fast rise for turn-on
xo4n    h2r   k2    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ in series with xr4
xr4     h2    h2r   vss         rhigh        w=0.5u l=20u               $ matched to xr3
xc4     h2    vss               cap_cmim     w=7u l=7u                  $ matched to xc3
xb4n1   j2    h2    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ slow fall, Ns turns on over 2 ns
xb4p1   j2    h2    vdd   vdd   sg13_hv_pmos w=6u   l=0.4u  ng=1        $ fast rise, Ns turns off at once
xb4n2   ng2   j2    vss   vss   sg13_hv_nmos w=24u  l=0.45u ng=4        $ holds 0.25 pF of Ns gate against the sink step
xb4p2   ng2   j2    vdd   vdd   sg13_hv_pmos w=48u  l=0.4u  ng=6        $ holds 0.25 pF of Ns gate against the sink step

* ---------------------------------------------------------------- discharge request
* D turns on only with dis high and both latches reading their Ps off.
xi5n    disb  dis   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ input inverter, 5 fF load
xi5p    disb  dis   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ input inverter, 5 fF load
xr5n1   r5    dis   r5a   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ NAND3 pull-down, three in series
xr5n2   r5a   poff1 r5b   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ NAND3 pull-down, three in series
xr5n3   r5b   poff2 vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ NAND3 pull-down, three in series
xr5nt   r5a   disb  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ tie-down while dis is low, carries no current
xr5p1   r5    dis   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND3 pull-up
xr5nb   r5    dis   m5    vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ cuts the sense pull-ups while dis is low
xr5p2   m5    poff1 vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND3 pull-up, behind the cut
xr5p3   m5    poff2 vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ NAND3 pull-up, behind the cut
xr5pt   m5    dis   vdd   vdd   sg13_hv_pmos w=0.5u l=0.4u  ng=1        $ tie-up while dis is low, carries no current

xb5n0   u4    r5    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xb5p0   u4    r5    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xb5n1   u5    u4    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ buffer
xb5p1   u5    u4    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ buffer
xb5n2   dg    u5    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ drives the 10 um discharge gate
xb5p2   dg    u5    vdd   vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ drives the 10 um discharge gate

* ---------------------------------------------------------------- discharge gate sense
* The weak pull-up is a switch under a long device with a static gate, so the
* dg edge cannot kick q6 past vdd.
xs6n    q6    dg    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ threshold near Vtn, light on the dg edge
xs6p    q6    dg    q6s   vdd   sg13_hv_pmos w=0.5u l=0.4u  ng=1        $ switch, carries no current while D is on
xs6r    q6s   vss   vdd   vdd   sg13_hv_pmos w=0.3u l=8u    ng=1        $ 2 uA, gate at vss
xs6n2   dhi   q6    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ keeps the sense node lightly loaded
xs6p2   dhi   q6    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1        $ keeps the sense node lightly loaded
xs6n3   dlow  dhi   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1        $ drives both Ps request gates
xs6p3   dlow  dhi   vdd   vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1        $ drives both Ps request gates

.ends lewstim_hbridge_hv

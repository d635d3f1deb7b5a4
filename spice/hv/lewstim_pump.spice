* ------------------------------------------------------------------------------
* lewstim_pump.spice    Charge pump and bypass for the HV rail
* ------------------------------------------------------------------------------

.subckt lewstim_pump vdd vss vhv vsw ph1 ph2 hv_en byp

* ---------------------------------------------------------------- headroom
* Full scale into 3.5 kOhm needs vhv >= 4.45 V at the bottom of its ripple,
* at 3.0 V, ss, 0 and 85 C, ibias_scale 0.9.
*
*   vsw unloaded    3.0 - Vgs(xmf, 150 uA)     0.62 V   2.38 V
*   vsw under load  Vgs rise to 1.2 mA         0.20 V
*                   dip of a transfer on xcsw  0.07 V   2.11 V
*   vhv unloaded    vdd + vsw                           5.11 V
*   pump drop       1.03 mA / (2 f C), 100 pF at 20 MHz, and switch loss
*                                              0.30 V
*   ripple, half    dead time on xcout         0.04 V   4.77 V
*   needed                                              4.45 V
*   margin                                              0.32 V

* ---------------------------------------------------------------- mode logic
xih1n   hvb  hv_en vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xih1p   hvb  hv_en vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance
xih2n   fg   hvb  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ drives 0.3 pF of follower gate in 2 ns
xih2p   fg   hvb  vdd  vdd  sg13_hv_pmos w=8u   l=0.4u  ng=1  $ drives 0.3 pF of follower gate in 2 ns

* The bypass is on when byp is high or hv_en is low, so a reset that drops
* hv_en turns it on without waiting for byp.
xib1n   bypb byp  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xib1p   bypb byp  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance
xna1    on   hv_en nx   vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xna2    nx   bypb vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xnat    nx   hvb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ties nx down in normal mode, carries no current
xnap1   on   hv_en vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up
xnap2   on   bypb vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up
xio1n   off  on   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xio1p   off  on   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance

* ---------------------------------------------------------------- vsw follower
* 150 uA of standing current in xmf puts vsw a threshold and a little below
* vdd, which keeps vhv and the span [vsw, vhv] near the stress budget at fast.
* When hv_en falls only the rhigh pull-down is left, and vsw falls over tens
* of microseconds.
xmf     vdd  fg   vsw  vsw  sg13_hv_nmos w=200u l=0.45u ng=20 $ Vgs rises 0.2 V from 150 uA to 1.2 mA at ss
xisomf  vsw  vdd  vss  isolbox l=30u w=30u                     $ own p-well, body at vsw
xrq     vsw  qs   vss  rppd w=1u l=60u                         $ 16 kOhm, 150 uA standing current
xmq     qs   fg   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ switch, drop small against the resistor
xrpd    vsw  vss  vss  rhigh w=0.5u l=110u                     $ 300 kOhm, fall time constant 60 us on csw
xcsw    vss  vsw  vss  vss  sg13_hv_nmos w=4600u l=10u ng=460  $ 200 pF, a 26 pC transfer dips vsw by 0.13 V

* ---------------------------------------------------------------- bottom-plate drivers
* Final stages run from vsw with their gates in [0, vdd]; a gate at vdd holds
* the PMOS off, above its source. Each final stage has its own gate lines,
* skewed so that its PMOS and NMOS are never on together.
xd1an   d1a  ph1  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ pre-driver, fan-out 4
xd1ap   d1a  ph1  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1  $ pre-driver, fan-out 4
xd1bn   d1b  d1a  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ pre-driver, fan-out 4
xd1bp   d1b  d1a  vdd  vdd  sg13_hv_pmos w=20u  l=0.4u  ng=2  $ pre-driver, fan-out 4
xd1pn   gp1  d1b  vss  vss  sg13_hv_nmos w=12u  l=0.45u ng=2  $ slow fall, xdp1 turns on late
xd1pp   gp1  d1b  vdd  vdd  sg13_hv_pmos w=60u  l=0.4u  ng=6  $ fast rise, xdp1 turns off early
xd1nn   gn1  d1b  vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=2  $ fast fall, xdn1 turns off early
xd1np   gn1  d1b  vdd  vdd  sg13_hv_pmos w=10u  l=0.4u  ng=1  $ slow rise, xdn1 turns on late
xdp1    b1   gp1  vsw  vsw  sg13_hv_pmos w=600u l=0.4u  ng=60 $ 20 Ohm at ss with 2 V of drive
xdn1    b1   gn1  vss  vss  sg13_hv_nmos w=150u l=0.45u ng=15 $ 10 Ohm at ss
xrb1    b1   vss  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, DC path with ph1 at rest and vsw at 0

xd2an   d2a  ph2  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ pre-driver, fan-out 4
xd2ap   d2a  ph2  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1  $ pre-driver, fan-out 4
xd2bn   d2b  d2a  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ pre-driver, fan-out 4
xd2bp   d2b  d2a  vdd  vdd  sg13_hv_pmos w=20u  l=0.4u  ng=2  $ pre-driver, fan-out 4
xd2pn   gp2  d2b  vss  vss  sg13_hv_nmos w=12u  l=0.45u ng=2  $ slow fall, xdp2 turns on late
xd2pp   gp2  d2b  vdd  vdd  sg13_hv_pmos w=60u  l=0.4u  ng=6  $ fast rise, xdp2 turns off early
xd2nn   gn2  d2b  vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=2  $ fast fall, xdn2 turns off early
xd2np   gn2  d2b  vdd  vdd  sg13_hv_pmos w=10u  l=0.4u  ng=1  $ slow rise, xdn2 turns on late
xdp2    b2   gp2  vsw  vsw  sg13_hv_pmos w=600u l=0.4u  ng=60 $ 20 Ohm at ss with 2 V of drive
xdn2    b2   gn2  vss  vss  sg13_hv_nmos w=150u l=0.45u ng=15 $ 10 Ohm at ss
xrb2    b2   vss  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, keeps the two plates alike

* ---------------------------------------------------------------- doubler
* Top plates t1 and t2 swing between vdd and vdd + vsw. The flying capacitors
* are PMOS in their own n-wells at the top plate, inverted by the vdd across
* them in either half-cycle.
xcf1    t1   b1   t1   t1   sg13_hv_pmos w=2400u l=10u ng=240 $ 100 pF, f C = 2 mS at 20 MHz
xcf2    t2   b2   t2   t2   sg13_hv_pmos w=2400u l=10u ng=240 $ 100 pF, f C = 2 mS at 20 MHz

* Plain cross-coupled pair. The phases have no dead time, so the plates cross
* within one driver edge and the reverse current lasts only that edge.
xmn1    t1   t2   vdd  vdd  sg13_hv_nmos w=200u l=0.45u ng=20 $ recharge, 15 Ohm with vsw of drive
xmn2    t2   t1   vdd  vdd  sg13_hv_nmos w=200u l=0.45u ng=20 $ recharge, 15 Ohm with vsw of drive
xisomn1 vdd  vdd  vss  isolbox l=30u w=30u                     $ p-well at vdd, t1 rises to vhv
xisomn2 vdd  vdd  vss  isolbox l=30u w=30u                     $ p-well at vdd, t2 rises to vhv
xmp1    t1   t2   vhv  vhv  sg13_hv_pmos w=600u l=0.4u  ng=60 $ transfer, 20 Ohm with vsw of drive
xmp2    t2   t1   vhv  vhv  sg13_hv_pmos w=600u l=0.4u  ng=60 $ transfer, 20 Ohm with vsw of drive

* Both plates rest at vdd in normal mode, where the pair is off.
xrt1    t1   vhv  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, DC path in normal mode
xrt2    t2   vhv  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, DC path in normal mode

* ---------------------------------------------------------------- output
xcout   vhv  vdd  vhv  vhv  sg13_hv_pmos w=2300u l=10u ng=230 $ 100 pF to vdd, 30 mV of ripple per dead time
xrbl    vhv  vss  vss  rhigh w=0.5u l=370u                     $ 1 MOhm bleeder, 6 uA in HV mode

* ---------------------------------------------------------------- bypass
xmby    vdd  gby  vhv  vhv  sg13_hv_pmos w=480u l=0.4u  ng=48 $ 15 Ohm at ss, 3.0 V, 85 C: 15 mV at 1 mA

* ---------------------------------------------------------------- bypass gate shifter
* Cross-coupled PMOS in [vsw, vhv], pulled down through cascodes whose
* sources rest at vdd, so no channel sees more than vsw while off. The PMOS
* clamps hold xa and xb above vsw + Vtp.
xsa     ma   on   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ pull-down, beats the latch at 1 V of span
xka     ma   on   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ keeps ma at vdd while off
xca     ya   vdd  ma   ma   sg13_hv_nmos w=4u   l=0.45u ng=1  $ cascode, gate at vdd
xisoca  ma   vdd  vss  isolbox l=5u w=5u                       $ own p-well, body at ma
xpa     xa   vsw  ya   xa   sg13_hv_pmos w=4u   l=0.4u  ng=1  $ clamp, own n-well at xa
xla     xa   xb   vhv  vhv  sg13_hv_pmos w=1u   l=1u    ng=1  $ latch, long so the pull-down wins

xsb     mb   off  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ pull-down, beats the latch at 1 V of span
xkb     mb   off  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ keeps mb at vdd while off
xcb     yb   vdd  mb   mb   sg13_hv_nmos w=4u   l=0.45u ng=1  $ cascode, gate at vdd
xisocb  mb   vdd  vss  isolbox l=5u w=5u                       $ own p-well, body at mb
xpb     xb   vsw  yb   xb   sg13_hv_pmos w=4u   l=0.4u  ng=1  $ clamp, own n-well at xb
xlb     xb   xa   vhv  vhv  sg13_hv_pmos w=1u   l=1u    ng=1  $ latch, long so the pull-down wins

* xb sits at vsw + Vtp when low, so the first inverter has a weak NMOS.
xg1n    o1   xb   vsw  vsw  sg13_hv_nmos w=0.5u l=2u    ng=1  $ weak, off enough at vsw + Vtp
xisog1  vsw  vdd  vss  isolbox l=3u w=3u                       $ own p-well, body at vsw
xg1p    o1   xb   vhv  vhv  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong against the weak NMOS
xg2n    o2   o1   vsw  vsw  sg13_hv_nmos w=3u   l=0.45u ng=1  $ buffer, fan-out 4
xisog2  vsw  vdd  vss  isolbox l=4u w=4u                       $ own p-well, body at vsw
xg2p    o2   o1   vhv  vhv  sg13_hv_pmos w=8u   l=0.4u  ng=1  $ buffer, fan-out 4
xg3n    gby  o2   vsw  vsw  sg13_hv_nmos w=16u  l=0.45u ng=2  $ pulls 1.3 pF of bypass gate to vsw in 2 ns
xisog3  vsw  vdd  vss  isolbox l=8u w=8u                       $ own p-well, body at vsw
xg3p    gby  o2   vhv  vhv  sg13_hv_pmos w=40u  l=0.4u  ng=4  $ holds the bypass off against vhv ripple

.ends lewstim_pump

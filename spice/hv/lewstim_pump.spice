* ------------------------------------------------------------------------------
* lewstim_pump.spice    Charge pump and bypass for the HV rail
* ------------------------------------------------------------------------------

.subckt lewstim_pump vdd vss vhv vsw ph1 ph2 hv_en byp

* ---------------------------------------------------------------- headroom
* Full scale into 3.5 kOhm needs vhv >= 4.45 V at the bottom of its ripple,
* at 3.0 V, ss, 0 and 85 C. Figures as simulated at 3.0 V, ss, 0 C, where
* the clock is slowest (8.4 MHz).
*
*   vsw unloaded    3.0 - Vgs(xmf, 150 uA)              2.21 V
*   vsw under load  Vgs rise to 1.2 mA         0.10 V   2.11 V
*   vhv unloaded    vdd + vsw                           5.12 V
*   pump drop       1.03 mA / (2 f C) at 8.4 MHz
*                   and 226 pF (wcs), switches 0.32 V   4.80 V
*   ripple, half    plate crossing on xcout    0.06 V   4.74 V
*   needed                                              4.45 V
*   margin                                              0.29 V

* ---------------------------------------------------------------- mode logic
* The bypass follows byp alone, so at entry it turns off a cycle ahead of
* hv_en, while vsw is still 0 and the shifter works in [0, vdd]. A reset
* raises byp with the rest.
xib1n   bypb byp  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xib1p   bypb byp  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance
xib2n   on   bypb vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ drives both shifter pull-downs
xib2p   on   bypb vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ drives both shifter pull-downs
xio1n   off  on   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xio1p   off  on   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance

* ---------------------------------------------------------------- vsw follower
xmf     vdd  fg   vsw  vsw  sg13_hv_nmos w=200u l=0.45u ng=20 $ Vgs rises 0.2 V from 150 uA to 1.2 mA at ss
xisomf  vsw  vdd  vss  isolbox l=30u w=30u                     $ own p-well, body at vsw
xrq     vsw  qs   vss  rppd w=1u l=60u                         $ 16 kOhm, 150 uA standing current
xmq     qs   rqb  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ switch, gate away from the follower's kicks
xcsw    vsw  vss  cap_cmim w=70u l=70u m=27                   $ 200 pF, 132,300 um2, takes the plate current between the follower's steps
xrpd    vsw  vss  vss  rhigh w=0.5u l=110u                     $ 300 kOhm, DC path to 0

* ---------------------------------------------------------------- vsw release
* The follower stays on and vsw is held until hv_en is low and vhv has come
* down to about vdd + 0.5 V, read from the bleeder's tap (0.38 vhv) by a
* NOR gate; only then is vsw pulled to 0. The span vhv - vsw so never
* exceeds vdd, after a reset too.
xrbl    vhv  tap  vss  rhigh w=0.5u l=228u                     $ bleeder top, 620 kOhm
xrbm    tap  vss  vss  rhigh w=0.5u l=140u                     $ bleeder bottom, 380 kOhm, tap 0.38 vhv
xnr1    rqs  tap  vdd  vdd  sg13_hv_pmos w=4u   l=1u    ng=1  $ NOR, threshold near 0.47 vdd
xnr2    rq   hv_en rqs  vdd  sg13_hv_pmos w=4u   l=1u    ng=1  $ NOR, series with the tap input
xnr3    rq   tap  vss  vss  sg13_hv_nmos w=1u   l=1u    ng=1  $ NOR, long for little crowbar on the slow tap
xnr4    rq   hv_en vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ NOR, release off in HV mode
xr1n    rqb  rq   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ squares the slow rq edge
xr1p    rqb  rq   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ squares the slow rq edge
xr2n    rel  rqb  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ drives xrel and xr3
xr2p    rel  rqb  vdd  vdd  sg13_hv_pmos w=16u  l=0.4u  ng=2  $ drives xrel and xr3
xr3n    fg   rel  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ drives 1.3 pF of follower gate in about 3 ns
xr3p    fg   rel  vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ weak, vsw rises over about 20 ns
xcfg    fg   vss  cap_cmim w=26u l=26u                         $ 1 pF, takes most of the kick of vsw through xmf
xrel    vsw  rel  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ 200 pF of vsw to 0.2 V in about 0.2 us, slow enough not to kick the driver gates

* ---------------------------------------------------------------- bottom-plate drivers
* Final stages run from vsw with their gates in [0, vdd]; a gate at vdd holds
* the PMOS off, above its source. Each final stage has its own gate lines,
* skewed so that its PMOS and NMOS are never on together, both driven from
* the phase input so that both plates switch at the same instants.
xd1pn   gp1  ph1  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ xdp1 on, after xdn1 is off
xd1pp   gp1  ph1  vdd  vdd  sg13_hv_pmos w=40u  l=0.4u  ng=4  $ fast rise, xdp1 turns off early
xd1nn   gn1  ph1  vss  vss  sg13_hv_nmos w=16u  l=0.45u ng=2  $ fast fall, xdn1 turns off early
xd1np   gn1  ph1  vdd  vdd  sg13_hv_pmos w=7u   l=0.4u  ng=1  $ slow rise, xdn1 on late
xdp1    b1   gp1  vsw  vsw  sg13_hv_pmos w=600u l=0.4u  ng=60 $ 20 Ohm at ss with 2 V of drive
xdn1    b1   gn1  vss  vss  sg13_hv_nmos w=150u l=0.45u ng=15 $ 10 Ohm at ss
xrb1    b1   vss  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, DC path at rest

xd2pn   gp2  ph2  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ xdp2 on, after xdn2 is off
xd2pp   gp2  ph2  vdd  vdd  sg13_hv_pmos w=40u  l=0.4u  ng=4  $ fast rise, xdp2 turns off early
xd2nn   gn2  ph2  vss  vss  sg13_hv_nmos w=16u  l=0.45u ng=2  $ fast fall, xdn2 turns off early
xd2np   gn2  ph2  vdd  vdd  sg13_hv_pmos w=7u   l=0.4u  ng=1  $ slow rise, xdn2 on late
xdp2    b2   gp2  vsw  vsw  sg13_hv_pmos w=600u l=0.4u  ng=60 $ 20 Ohm at ss with 2 V of drive
xdn2    b2   gn2  vss  vss  sg13_hv_nmos w=150u l=0.45u ng=15 $ 10 Ohm at ss
xrb2    b2   vss  vss  rhigh w=0.5u l=370u                     $ 1 MOhm, keeps the two plates alike

* ---------------------------------------------------------------- doubler
* MIM flying capacitors, each 28 instances of 70 x 70 um (137,200 um2),
* which hold vdd with the 15 V rating to spare.
xcf1    t1   b1   cap_cmim w=70u l=70u m=28                    $ 206 pF, f C >= 2 mS at 85 C from 9.7 MHz
xcf2    t2   b2   cap_cmim w=70u l=70u m=28                    $ 206 pF, f C >= 2 mS at 85 C from 9.7 MHz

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
* The output and vsw capacitors are MIM rather than MOS. MOS capacitors of
* the same value, with their 10 um channels, gave 0.25 V less vhv at 3.0 V
* and 0 C, and stopped the transient with "timestep too small" in quiet
* stretches between plate edges.
xcout   vhv  vdd  cap_cmim w=70u l=70u m=27                   $ 200 pF to vdd, 132,300 um2, holds vsw at most
* vhv is tied to vsw by a MIM capacitor as well, so the span vhv - vsw
* holds through the dips of vsw at each plate crossing and at entry.
xcvs    vhv  vsw  cap_cmim w=70u l=70u m=7                     $ 51 pF, 34,300 um2

* ---------------------------------------------------------------- bypass
xmby    vdd  gby  vhv  vhv  sg13_hv_pmos w=480u l=0.4u  ng=48 $ 15 Ohm at ss, 3.0 V, 85 C: 15 mV at 1 mA

* ---------------------------------------------------------------- bypass gate shifter
* Cross-coupled PMOS in [vsw, vhv], pulled down through cascodes whose
* sources rest at vdd, so no channel sees more than vsw while off. The PMOS
* clamps hold xa and xb above vsw + Vtp, and the diodes under the cascodes
* keep ya and yb a threshold above 0, so no clamp sees more than vsw.
* The cascode wells have their n-well ring tied to the well itself. With
* the ring at vdd, a well held at vdd by its keeper sat at zero bias and
* stopped the transient at the kit's isolation diodes.
xsa     da   on   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ pull-down, beats the latch at 1 V of span
xda     ma   ma   da   vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ diode, ma a threshold above 0
xka     ma   on   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ keeps ma at vdd while off
xca     ya   vdd  ma   ma   sg13_hv_nmos w=4u   l=0.45u ng=1  $ cascode, gate at vdd
xisoca  ma   ma   vss  isolbox l=5u w=5u                       $ own p-well, body and ring at ma
xpa     xa   vsw  ya   xa   sg13_hv_pmos w=4u   l=0.4u  ng=1  $ clamp, own n-well at xa
xla     xa   xb   vhv  vhv  sg13_hv_pmos w=1u   l=1u    ng=1  $ latch, long so the pull-down wins

xsb     db   off  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ pull-down, beats the latch at 1 V of span
xdb     mb   mb   db   vss  sg13_hv_nmos w=4u   l=0.45u ng=1  $ diode, mb a threshold above 0
xkb     mb   off  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ keeps mb at vdd while off
xcb     yb   vdd  mb   mb   sg13_hv_nmos w=4u   l=0.45u ng=1  $ cascode, gate at vdd
xisocb  mb   mb   vss  isolbox l=5u w=5u                       $ own p-well, body and ring at mb
xpb     xb   vsw  yb   xb   sg13_hv_pmos w=4u   l=0.4u  ng=1  $ clamp, own n-well at xb
xlb     xb   xa   vhv  vhv  sg13_hv_pmos w=1u   l=1u    ng=1  $ latch, long so the pull-down wins

* xb sits at vsw + Vtp when low, so the first inverter has a weak NMOS.
xg1n    o1   xb   vsw  vsw  sg13_hv_nmos w=0.5u l=2u    ng=1  $ weak, off enough at vsw + Vtp
xisog1  vsw  vdd  vss  isolbox l=3u w=3u                       $ own p-well, body at vsw
xg1p    o1   xb   vhv  vhv  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong against the weak NMOS
xco1    o1   vsw  cap_cmim w=6u l=6u                           $ 54 fF, keeps o1 within its rails as xb swings
xg2n    o2   o1   vsw  vsw  sg13_hv_nmos w=3u   l=0.45u ng=1  $ buffer, fan-out 4
xisog2  vsw  vdd  vss  isolbox l=4u w=4u                       $ own p-well, body at vsw
xg2p    o2   o1   vhv  vhv  sg13_hv_pmos w=8u   l=0.4u  ng=1  $ buffer, fan-out 4
xg3n    gby  o2   vsw  vsw  sg13_hv_nmos w=2u   l=0.45u ng=1  $ turns the bypass on over about 20 ns
xisog3  vsw  vdd  vss  isolbox l=8u w=8u                       $ own p-well, body at vsw
xg3p    gby  o2   vhv  vhv  sg13_hv_pmos w=40u  l=0.4u  ng=4  $ holds the bypass off against vhv ripple

.ends lewstim_pump

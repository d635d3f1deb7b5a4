* ------------------------------------------------------------------------------
* lewstim_hbridge.spice    Output H-bridge with interlocked gate drivers
* ------------------------------------------------------------------------------

.subckt lewstim_hbridge vdd vss e1 e2 sink gp1 gp2 gn1 gn2 dis

* ---------------------------------------------------------------- switches
xp1     e1   pg1  vdd  vdd  sg13_hv_pmos w=200u l=0.4u  ng=20 $ Ron 36 Ohm at ss, 3.0 V, 85 C
xp2     e2   pg2  vdd  vdd  sg13_hv_pmos w=200u l=0.4u  ng=20 $ matched to xp1
xn1     e1   ng1  sink vss  sg13_hv_nmos w=80u  l=0.45u ng=8  $ Ron 32 Ohm at ss with the source at 0.65 V
xn2     e2   ng2  sink vss  sg13_hv_nmos w=80u  l=0.45u ng=8  $ matched to xn1
xd      sink dg   vss  vss  sg13_hv_nmos w=10u  l=0.45u ng=1  $ discharge, about 200 Ohm, carries no pulse current

* The interlock is a loop through both senses. In each legal static state a
* command input that is low (gp1 and gp2, or dis) cuts the loop with a series
* device instead of overriding it, because gmin and source stepping in ngspice
* fail on the loop otherwise. Every node inside a series stack also keeps a
* path of on devices to its rail in each static state, since a node cut off
* from both rails has almost no conductance in the PSP model.

* ---------------------------------------------------------------- P1 driver
* The request waits for the discharge gate to read low. The skewed inverter
* lets P1 turn on at once and holds its turn-off back by about 3 ns, so the
* hand-over between P1 and P2 overlaps.
xi1n    g1b  gp1  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ input inverter for the tie-down
xi1p    g1b  gp1  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ input inverter for the tie-down
xa1n1   a1   gp1  a1s  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xa1n2   a1s  dlow vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xa1nt   a1s  g1b  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ tie-down while gp1 is low, carries no current
xa1p1   a1   gp1  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up
xa1nb   a1   gp1  m1   vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ cuts the dlow pull-up while gp1 is low
xa1p2   m1   dlow vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up, behind the cut
xa1pt   m1   gp1  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ tie-up while gp1 is low, carries no current

xo1n    on1  a1   vss  vss  sg13_hv_nmos w=0.3u l=12u   ng=1  $ weak, slow fall sets the turn-off hold-off
xo1p    on1  a1   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong, fast rise for turn-on

xb1n1   b1   on1  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer, fan-out 4
xb1p1   b1   on1  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer, fan-out 4
xb1n2   c1   b1   vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1  $ buffer, fan-out 4
xb1p2   c1   b1   vdd  vdd  sg13_hv_pmos w=8u   l=0.4u  ng=1  $ buffer, fan-out 4
xb1n3   pg1  c1   vss  vss  sg13_hv_nmos w=10u  l=0.45u ng=2  $ drives 0.4 pF of P gate in 1 ns
xb1p3   pg1  c1   vdd  vdd  sg13_hv_pmos w=24u  l=0.4u  ng=4  $ drives 0.4 pF of P gate in 1 ns

* ---------------------------------------------------------------- P2 driver
xi2n    g2b  gp2  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ input inverter for the tie-down
xi2p    g2b  gp2  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ input inverter for the tie-down
xa2n1   a2   gp2  a2s  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xa2n2   a2s  dlow vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xa2nt   a2s  g2b  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ tie-down while gp2 is low, carries no current
xa2p1   a2   gp2  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up
xa2nb   a2   gp2  m2   vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ cuts the dlow pull-up while gp2 is low
xa2p2   m2   dlow vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up, behind the cut
xa2pt   m2   gp2  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ tie-up while gp2 is low, carries no current

xo2n    on2  a2   vss  vss  sg13_hv_nmos w=0.3u l=12u   ng=1  $ weak, slow fall sets the turn-off hold-off
xo2p    on2  a2   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong, fast rise for turn-on

xb2n1   b2   on2  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer, fan-out 4
xb2p1   b2   on2  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer, fan-out 4
xb2n2   c2   b2   vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1  $ buffer, fan-out 4
xb2p2   c2   b2   vdd  vdd  sg13_hv_pmos w=8u   l=0.4u  ng=1  $ buffer, fan-out 4
xb2n3   pg2  c2   vss  vss  sg13_hv_nmos w=10u  l=0.45u ng=2  $ drives 0.4 pF of P gate in 1 ns
xb2p3   pg2  c2   vdd  vdd  sg13_hv_pmos w=24u  l=0.4u  ng=4  $ drives 0.4 pF of P gate in 1 ns

* ---------------------------------------------------------------- N1 driver
* Turn-on is immediate and the skewed inverter holds turn-off back, which
* makes every low-side change make-before-break.
xi3n    k1   gn1  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ input inverter, 5 fF load
xi3p    k1   gn1  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ input inverter, 5 fF load

xo3n    h1   k1   vss  vss  sg13_hv_nmos w=0.3u l=12u   ng=1  $ weak, slow fall sets the turn-off hold-off
xo3p    h1   k1   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong, fast rise for turn-on

xb3n1   j1   h1   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer, fan-out 4
xb3p1   j1   h1   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer, fan-out 4
xb3n2   ng1  j1   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2  $ drives 0.2 pF of N gate in 1 ns
xb3p2   ng1  j1   vdd  vdd  sg13_hv_pmos w=16u  l=0.4u  ng=2  $ drives 0.2 pF of N gate in 1 ns

* ---------------------------------------------------------------- N2 driver
xi4n    k2   gn2  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ input inverter, 5 fF load
xi4p    k2   gn2  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ input inverter, 5 fF load

xo4n    h2   k2   vss  vss  sg13_hv_nmos w=0.3u l=12u   ng=1  $ weak, slow fall sets the turn-off hold-off
xo4p    h2   k2   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ strong, fast rise for turn-on

xb4n1   j2   h2   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer, fan-out 4
xb4p1   j2   h2   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer, fan-out 4
xb4n2   ng2  j2   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2  $ drives 0.2 pF of N gate in 1 ns
xb4p2   ng2  j2   vdd  vdd  sg13_hv_pmos w=16u  l=0.4u  ng=2  $ drives 0.2 pF of N gate in 1 ns

* ---------------------------------------------------------------- discharge driver and interlock
* Each P gate is read by an inverter whose threshold sits just below
* vdd - Vtp, so D turns on only once both high-side switches have stopped
* conducting. The D gate is read the same way with a threshold near Vtn.
xs1n    q1   pg1  vss  vss  sg13_hv_nmos w=0.3u l=8u    ng=1  $ 4 uA pull-down, P1 then below 0.1 mA
xs1p    q1   pg1  vdd  vdd  sg13_hv_pmos w=10u  l=0.4u  ng=1  $ strong, threshold near vdd - Vtp
xs1n2   r1   q1   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ keeps the sense node lightly loaded
xs1p2   r1   q1   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ keeps the sense node lightly loaded

xs2n    q2   pg2  vss  vss  sg13_hv_nmos w=0.3u l=8u    ng=1  $ 4 uA pull-down, P2 then below 0.1 mA
xs2p    q2   pg2  vdd  vdd  sg13_hv_pmos w=10u  l=0.4u  ng=1  $ strong, threshold near vdd - Vtp
xs2n2   r2   q2   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ keeps the sense node lightly loaded
xs2p2   r2   q2   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ keeps the sense node lightly loaded

* D request, dis and both P gates high
xi5n    disb dis  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ input inverter, 5 fF load
xi5p    disb dis  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ input inverter, 5 fF load
xr5n1   r5   dis  r5a  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND3 pull-down, three in series
xr5n2   r5a  r1   r5b  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND3 pull-down, three in series
xr5n3   r5b  r2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND3 pull-down, three in series
xr5nt   r5a  disb vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ tie-down while dis is low, carries no current
xr5p1   r5   dis  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND3 pull-up
xr5nb   r5   dis  m5   vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ cuts the sense pull-ups while dis is low
xr5p2   m5   r1   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND3 pull-up, behind the cut
xr5p3   m5   r2   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND3 pull-up, behind the cut
xr5pt   m5   dis  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ tie-up while dis is low, carries no current

xb5n0   u4   r5   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer
xb5p0   u4   r5   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer
xb5n1   u5   u4   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ buffer
xb5p1   u5   u4   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ buffer
xb5n2   dg   u5   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ drives the 10 um discharge gate
xb5p2   dg   u5   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ drives the 10 um discharge gate

* D gate sense
xs6n    q6   dg   vss  vss  sg13_hv_nmos w=10u  l=0.45u ng=1  $ same shape as xd, threshold near Vtn
xs6p    q6   dg   vdd  vdd  sg13_hv_pmos w=0.3u l=8u    ng=1  $ 2 uA pull-up, D then below 2 uA
xs6n2   dhi  q6   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ keeps the sense node lightly loaded
xs6p2   dhi  q6   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ keeps the sense node lightly loaded
xs6n3   dlow dhi  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ drives both P request gates
xs6p3   dlow dhi  vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ drives both P request gates

.ends lewstim_hbridge

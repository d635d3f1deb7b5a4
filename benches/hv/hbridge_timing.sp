* lewstim hbridge_timing: bridge hand-over timing and discharge interlock
* ------------------------------------------------------------------------------
* hbridge_timing.sp    Bridge hand-over timing and discharge interlock
* ------------------------------------------------------------------------------

* Gear integration: trapezoidal steps ring in the replica currents, which are
* driven by ideal copies of the gate voltages.
.option method=gear

.param tr=0.5n

vdd    vdd  0  {vdd}
vddd   vddd 0  {vddd}

* ---------------------------------------------------------------- mode rails
* Normal mode (hv = 0): vsw at 0 and vhv from vdd through 5 Ohm, which stands
* for the pump's bypass PMOS. With hv = 1 both rails rise together by
* vdd - 0.9 V from 20 ns to 60 ns, an entry into high-compliance mode in the
* off state, and hold vhv at 2 vdd - 0.9 V for the sequence. The pump itself
* held in normal mode stopped this transient at the bridge's first edge
* (timestep too small in the inner diode of its vsw well).
.param hv=0
vboost hvs  vdd pwl(0 0  20n 0  60n {hv*(vdd - 0.9)})
rbyp   hvs  vhv 5
vfollow sws 0   pwl(0 0  20n 0  60n {hv*(vdd - 0.9)})
rfollow sws vsw 5
xcvhv  vhv  0   cparasitic c=2p
xcvsw  vsw  0   cparasitic c=2p

* ---------------------------------------------------------------- commands
* off, then park1, A, park2, B, park1 and off every 200 ns from 100 ns, then
* two overlapped commands on purpose (gp1 rises before dis falls, dis rises
* before gp1 falls). They are vddd-level edges, as the controller's output
* cells give, and pass through 1 kOhm and the channel's level shifters.
vgp1   sgp1 0  pwl(0 0  100n 0  {100n+tr} {vddd}  500n {vddd}  {500n+tr} 0  900n 0  {900n+tr} {vddd}
+                1100n {vddd}  {1100n+tr} 0  1300n 0  {1300n+tr} {vddd}  1520n {vddd}  {1520n+tr} 0)
vgp2   sgp2 0  pwl(0 0  500n 0  {500n+tr} {vddd}  900n {vddd}  {900n+tr} 0)
vgn1   sgn1 0  pwl(0 {vddd}  300n {vddd}  {300n+tr} 0  700n 0  {700n+tr} {vddd})
vgn2   sgn2 0  pwl(0 {vddd}  100n {vddd}  {100n+tr} 0  300n 0  {300n+tr} {vddd}  700n {vddd}  {700n+tr} 0
+                1100n 0  {1100n+tr} {vddd}  1320n {vddd}  {1320n+tr} 0  1500n 0  {1500n+tr} {vddd})
vdis   sdis 0  pwl(0 {vddd}  100n {vddd}  {100n+tr} 0  1100n 0  {1100n+tr} {vddd}  1320n {vddd}  {1320n+tr} 0
+                1500n 0  {1500n+tr} {vddd})
rgp1   sgp1 lgp1 1k
rgp2   sgp2 lgp2 1k
rgn1   sgn1 lgn1 1k
rgn2   sgn2 lgn2 1k
rdis   sdis ldis 1k

* ---------------------------------------------------------------- level shifters and wires
xlgp1  vdd vddd 0 lgp1 gp1 lewstim_levelup
xlgp2  vdd vddd 0 lgp2 gp2 lewstim_levelup
xlgn1  vdd vddd 0 lgn1 gn1 lewstim_levelup
xlgn2  vdd vddd 0 lgn2 gn2 lewstim_levelup
xldis  vdd vddd 0 ldis dis lewstim_levelup
xwgp1  gp1  0   cparasitic c=20f
xwgp2  gp2  0   cparasitic c=20f
xwgn1  gn1  0   cparasitic c=20f
xwgn2  gn2  0   cparasitic c=20f
xwdis  dis  0   cparasitic c=20f

* ---------------------------------------------------------------- bridge, load and a 1 mA sink
xdut   vdd 0 vhv vsw e1 e2 sink gp1 gp2 gn1 gn2 dis lewstim_hbridge_hv
rload  e1   e2  1k
xce1   e1   0   cparasitic c=0.2p
xce2   e2   0   cparasitic c=0.2p
xcs    sink 0   cparasitic c=0.4p
iref   vdd  ref 1m
xmr    ref  ref 0    0  sg13_hv_nmos w=240u l=0.45u ng=24
xms    sink ref 0    0  sg13_hv_nmos w=240u l=0.45u ng=24

* ---------------------------------------------------------------- conduction sensing
* Replicas of one tenth of each high-side and low-side stack (D at full size)
* see the stack's own gates and rails with 50 mV across them. A replica
* current of 1 uA marks a stack at 5 kOhm (starts or stops conducting), 10 uA
* marks it at 500 Ohm. A twin of each replica with no drain voltage carries
* only the gate's displacement current, which is subtracted.
ep1    gp1r 0  xdut.pg1 0 1
ep2    gp2r 0  xdut.pg2 0 1
en1    gn1r 0  xdut.ng1 0 1
en2    gn2r 0  xdut.ng2 0 1
edg    dgr  0  xdut.dg  0 1
esk    skr  0  sink 0 1
vpd    vhv  pdr 50m
vnd    nd   skr 50m
vdd0   dd   0   50m
vip1   pdr  pd1 0
vip2   pdr  pd2 0
vin1   nd   nd1 0
vin2   nd   nd2 0
vid    dd   ddr 0
xrp1   pm1  gp1r vhv  vhv  sg13_hv_pmos w=30u l=0.4u  ng=3
xrq1   pd1  vsw  pm1  pm1  sg13_hv_pmos w=30u l=0.4u  ng=3
xrp2   pm2  gp2r vhv  vhv  sg13_hv_pmos w=30u l=0.4u  ng=3
xrq2   pd2  vsw  pm2  pm2  sg13_hv_pmos w=30u l=0.4u  ng=3
xrc1   nd1  vdd  nm1  nm1  sg13_hv_nmos w=10u l=0.45u ng=1
xrn1   nm1  gn1r skr  0    sg13_hv_nmos w=10u l=0.45u ng=1
xrc2   nd2  vdd  nm2  nm2  sg13_hv_nmos w=10u l=0.45u ng=1
xrn2   nm2  gn2r skr  0    sg13_hv_nmos w=10u l=0.45u ng=1
xrd    ddr  dgr  0    0    sg13_hv_nmos w=10u l=0.45u ng=1
vjp1   vhv  pj1 0
vjp2   vhv  pj2 0
vjn1   skr  nj1 0
vjn2   skr  nj2 0
vjd    0    dj  0
xjp1   pk1  gp1r vhv  vhv  sg13_hv_pmos w=30u l=0.4u  ng=3
xjq1   pj1  vsw  pk1  pk1  sg13_hv_pmos w=30u l=0.4u  ng=3
xjp2   pk2  gp2r vhv  vhv  sg13_hv_pmos w=30u l=0.4u  ng=3
xjq2   pj2  vsw  pk2  pk2  sg13_hv_pmos w=30u l=0.4u  ng=3
xjc1   nj1  vdd  nk1  nk1  sg13_hv_nmos w=10u l=0.45u ng=1
xjn1   nk1  gn1r skr  0    sg13_hv_nmos w=10u l=0.45u ng=1
xjc2   nj2  vdd  nk2  nk2  sg13_hv_nmos w=10u l=0.45u ng=1
xjn2   nk2  gn2r skr  0    sg13_hv_nmos w=10u l=0.45u ng=1
xjd    dj   dgr  0    0    sg13_hv_nmos w=10u l=0.45u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vip1) i(vip2) i(vin1) i(vin2) i(vid) i(vjp1) i(vjp2) i(vjn1) i(vjn2) i(vjd)
* Every node of the bridge and its shifters goes to the stress files.
save v(vdd) v(vddd) v(vhv) v(vsw) v(e1) v(e2) v(sink) v(gp1) v(gp2) v(gn1) v(gn2) v(dis) v(lgp1)
+ v(lgp2) v(lgn1) v(lgn2) v(ldis) v(xdut.a1) v(xdut.a1s) v(xdut.a2) v(xdut.a2s) v(xdut.b1)
+ v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.dg) v(xdut.dhi) v(xdut.disb) v(xdut.dlow) v(xdut.g1b)
+ v(xdut.g2b) v(xdut.h1) v(xdut.h1r) v(xdut.h2) v(xdut.h2r) v(xdut.hp1) v(xdut.hp2) v(xdut.j1)
+ v(xdut.j2) v(xdut.k1) v(xdut.k2) v(xdut.ln1) v(xdut.ln2) v(xdut.m1) v(xdut.m2) v(xdut.m5)
+ v(xdut.ng1) v(xdut.ng2) v(xdut.o1r) v(xdut.o2r) v(xdut.on1) v(xdut.on2) v(xdut.pfb1) v(xdut.pfb2)
+ v(xdut.pg1) v(xdut.pg2) v(xdut.poff1) v(xdut.poff2) v(xdut.q1) v(xdut.q1b) v(xdut.q1s) v(xdut.q2)
+ v(xdut.q2b) v(xdut.q2s) v(xdut.q6) v(xdut.q6s) v(xdut.r5) v(xdut.r5a) v(xdut.r5b)
+ v(xdut.t1) v(xdut.t2) v(xdut.u4) v(xdut.u5) v(xdut.v1b) v(xdut.v2b)
+ v(xdut.w1) v(xdut.w2) v(xdut.x1a) v(xdut.x1b) v(xdut.x2a) v(xdut.x2b) v(xdut.y1a) v(xdut.y1b)
+ v(xdut.y2a) v(xdut.y2b) v(xdut.z1a) v(xdut.z1b) v(xdut.z2a) v(xdut.z2b) v(xlgp1.ab) v(xlgp1.x)
+ v(xlgp1.xb) v(xlgp2.ab) v(xlgp2.x) v(xlgp2.xb) v(xlgn1.ab) v(xlgn1.x) v(xlgn1.xb) v(xlgn2.ab)
+ v(xlgn2.x) v(xlgn2.xb) v(xldis.ab) v(xldis.x) v(xldis.xb)
* Steps of up to 0.5 ns: a 50 ps limit gave the same figures within 0.1 ns
* at tt for four times the CPU time.
tran 50p 1700n 0 0.5n
rusage traniter tranpoints
write stress_normal.raw

* replica conduction in uA, gate displacement removed
let cond_p1 = -1e6*(i(vip1) - i(vjp1))
let cond_p2 = -1e6*(i(vip2) - i(vjp2))
let cond_n1 = 1e6*(i(vin1) - i(vjn1))
let cond_n2 = 1e6*(i(vin2) - i(vjn2))
let cond_d  = 1e6*(i(vid) - i(vjd))
wrdata hbridge.txt cond_p1 cond_p2 cond_n1 cond_n2 cond_d

* ---------------------------------------------------------------- high-compliance mode
alterparam hv=1
reset
tran 50p 1700n 0 0.5n
rusage traniter tranpoints
write stress_hv.raw
let cond_p1 = -1e6*(i(vip1) - i(vjp1))
let cond_p2 = -1e6*(i(vip2) - i(vjp2))
let cond_n1 = 1e6*(i(vin1) - i(vjn1))
let cond_n2 = 1e6*(i(vin2) - i(vjn2))
let cond_d  = 1e6*(i(vid) - i(vjd))
wrdata hbridge_hv.txt cond_p1 cond_p2 cond_n1 cond_n2 cond_d
.endc
.end

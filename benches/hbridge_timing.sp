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
xdut   vdd 0 e1 e2 sink gp1 gp2 gn1 gn2 dis lewstim_hbridge
rload  e1   e2  1k
xce1   e1   0   cparasitic c=0.2p
xce2   e2   0   cparasitic c=0.2p
xcs    sink 0   cparasitic c=0.4p
iref   vdd  ref 1m
xmr    ref  ref 0    0  sg13_hv_nmos w=240u l=0.45u ng=24
xms    sink ref 0    0  sg13_hv_nmos w=240u l=0.45u ng=24

* ---------------------------------------------------------------- conduction sensing
* Replicas of one tenth of each P and N switch (D at full size) see the
* switch's own gate and source with 50 mV across them. A replica current of
* 1 uA marks a P or N switch at 5 kOhm (starts or stops conducting), 10 uA
* marks it at 500 Ohm. A twin of each replica with no drain voltage carries
* only the gate's displacement current, which is subtracted.
ep1    gp1r 0  xdut.pg1 0 1
ep2    gp2r 0  xdut.pg2 0 1
en1    gn1r 0  xdut.ng1 0 1
en2    gn2r 0  xdut.ng2 0 1
edg    dgr  0  xdut.dg  0 1
esk    skr  0  sink 0 1
vpd    vdd  pdr 50m
vnd    nd   skr 50m
vdd0   dd   0   50m
vip1   pdr  pd1 0
vip2   pdr  pd2 0
vin1   nd   nd1 0
vin2   nd   nd2 0
vid    dd   ddr 0
xrp1   pd1  gp1r vdd  vdd  sg13_hv_pmos w=20u l=0.4u  ng=2
xrp2   pd2  gp2r vdd  vdd  sg13_hv_pmos w=20u l=0.4u  ng=2
xrn1   nd1  gn1r skr  0    sg13_hv_nmos w=8u  l=0.45u ng=1
xrn2   nd2  gn2r skr  0    sg13_hv_nmos w=8u  l=0.45u ng=1
xrd    ddr  dgr  0    0    sg13_hv_nmos w=10u l=0.45u ng=1
vjp1   vdd  pj1 0
vjp2   vdd  pj2 0
vjn1   skr  nj1 0
vjn2   skr  nj2 0
vjd    0    dj  0
xjp1   pj1  gp1r vdd  vdd  sg13_hv_pmos w=20u l=0.4u  ng=2
xjp2   pj2  gp2r vdd  vdd  sg13_hv_pmos w=20u l=0.4u  ng=2
xjn1   nj1  gn1r skr  0    sg13_hv_nmos w=8u  l=0.45u ng=1
xjn2   nj2  gn2r skr  0    sg13_hv_nmos w=8u  l=0.45u ng=1
xjd    dj   dgr  0    0    sg13_hv_nmos w=10u l=0.45u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vip1) i(vip2) i(vin1) i(vin2) i(vid) i(vjp1) i(vjp2) i(vjn1) i(vjn2) i(vjd)
* Steps of up to 0.5 ns: a 50 ps limit gave the same figures within 0.1 ns
* at tt for four times the CPU time.
tran 50p 1700n 0 0.5n

* replica conduction in uA, gate displacement removed
let cond_p1 = -1e6*(i(vip1) - i(vjp1))
let cond_p2 = -1e6*(i(vip2) - i(vjp2))
let cond_n1 = 1e6*(i(vin1) - i(vjn1))
let cond_n2 = 1e6*(i(vin2) - i(vjn2))
let cond_d  = 1e6*(i(vid) - i(vjd))
wrdata hbridge.txt cond_p1 cond_p2 cond_n1 cond_n2 cond_d
rusage totiter traniter
.endc
.end

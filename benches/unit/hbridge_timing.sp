* ------------------------------------------------------------------------------
* hbridge_timing.sp    Bridge hand-over timing and discharge interlock
* ------------------------------------------------------------------------------

* Gear integration: trapezoidal steps ring in the replica currents, which are
* driven by ideal copies of the gate voltages.
.option method=gear

.param tr=0.5n

vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- commands
* off, then park1, A, park2, B, park1 and off every 200 ns from 100 ns, then
* two overlapped commands on purpose (gp1 rises before dis falls, dis rises
* before gp1 falls)
vgp1   gp1  0  pwl(0 0  100n 0  {100n+tr} {vdd}  500n {vdd}  {500n+tr} 0  900n 0  {900n+tr} {vdd}
+                1100n {vdd}  {1100n+tr} 0  1300n 0  {1300n+tr} {vdd}  1520n {vdd}  {1520n+tr} 0)
vgp2   gp2  0  pwl(0 0  500n 0  {500n+tr} {vdd}  900n {vdd}  {900n+tr} 0)
vgn1   gn1  0  pwl(0 {vdd}  300n {vdd}  {300n+tr} 0  700n 0  {700n+tr} {vdd})
vgn2   gn2  0  pwl(0 {vdd}  100n {vdd}  {100n+tr} 0  300n 0  {300n+tr} {vdd}  700n {vdd}  {700n+tr} 0
+                1100n 0  {1100n+tr} {vdd}  1320n {vdd}  {1320n+tr} 0  1500n 0  {1500n+tr} {vdd})
vdis   dis  0  pwl(0 {vdd}  100n {vdd}  {100n+tr} 0  1100n 0  {1100n+tr} {vdd}  1320n {vdd}  {1320n+tr} 0
+                1500n 0  {1500n+tr} {vdd})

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
* marks it at 500 Ohm. A twin
* of each replica with no drain voltage carries only the gate's displacement
* current, which is subtracted.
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
save i(vip1) i(vip2) i(vin1) i(vin2) i(vid) i(vjp1) i(vjp2) i(vjn1) i(vjn2) i(vjd)
tran 50p 1700n

let cp1 = -1e6*(i(vip1) - i(vjp1))
let cp2 = -1e6*(i(vip2) - i(vjp2))
let cn1 = 1e6*(i(vin1) - i(vjn1))
let cn2 = 1e6*(i(vin2) - i(vjn2))
let cd  = 1e6*(i(vid) - i(vjd))

* A failed measure keeps its old value, so every time starts at -1 and is
* checked before use.
let names = 0
foreach t tn2on tn1off tn1on tn2off tp2on1 tp1off1 tp1on1 tp2off1 tp2on10 tp1off10 tp1on10 tp2off10 tdoff tp1on tp1off tdon
  let $t = -1
end

* low side, make-before-break at 500 Ohm
meas tran tn2on  when cn2=10 rise=1 from=300n to=500n
meas tran tn1off when cn1=10 fall=1 from=300n to=500n
meas tran tn1on  when cn1=10 rise=1 from=700n to=900n
meas tran tn2off when cn2=10 fall=1 from=700n to=900n

* high side, overlap from 5 kOhm on to 5 kOhm off, and its sign at 500 Ohm
meas tran tp2on1   when cp2=1 rise=1 from=500n to=700n
meas tran tp1off1  when cp1=1 fall=1 from=500n to=700n
meas tran tp1on1   when cp1=1 rise=1 from=900n to=1100n
meas tran tp2off1  when cp2=1 fall=1 from=900n to=1100n
meas tran tp2on10  when cp2=10 rise=1 from=500n to=700n
meas tran tp1off10 when cp1=10 fall=1 from=500n to=700n
meas tran tp1on10  when cp1=10 rise=1 from=900n to=1100n
meas tran tp2off10 when cp2=10 fall=1 from=900n to=1100n

* interlock on ordinary commands, at 5 kOhm
meas tran tdoff  when cd=1 fall=1 from=100n to=300n
meas tran tp1on  when cp1=1 rise=1 from=100n to=300n
meas tran tp1off when cp1=1 fall=1 from=1100n to=1300n
meas tran tdon   when cd=1 rise=1 from=1100n to=1300n

let failed = 0
foreach t tn2on tn1off tn1on tn2off tp2on1 tp1off1 tp1on1 tp2off1 tp2on10 tp1off10 tp1on10 tp2off10 tdoff tp1on tp1off tdon
  if $t < 0
    echo "measure $t failed"
    let failed = failed + 1
  end
end
echo "failed_measures = $&failed"

if failed = 0
  let mbb = 1e9*min(tn1off - tn2on, tn2off - tn1on)
  let ovl = 1e9*max(tp1off1 - tp2on1, tp2off1 - tp1on1)
  let ovlmin = 1e9*min(tp1off10 - tp2on10, tp2off10 - tp1on10)
  let gap = 1e9*min(tp1on - tdoff, tdon - tp1off)
  echo "lowside_mbb_ns = $&mbb"
  echo "highside_overlap_ns = $&ovl"
  echo "highside_overlap_min_ns = $&ovlmin"
  echo "interlock_gap_ns = $&gap"
end

* largest common conduction of D with either P, in replica microamps, over
* ordinary and forced commands
let both1 = (cp1 + cd - abs(cp1 - cd))/2
let both2 = (cp2 + cd - abs(cp2 - cd))/2
let both = (both1 + both2 + abs(both1 - both2))/2
let shoot = vecmax(both)
echo "interlock_common_ua = $&shoot"
.endc
.end

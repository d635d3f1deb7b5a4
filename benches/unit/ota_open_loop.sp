* ------------------------------------------------------------------------------
* ota_open_loop.sp    OTA gain, bandwidth, swing and supply current
* ------------------------------------------------------------------------------

.param vxref=0.4 vcg=1.2
.csparam supply={vdd}

vdd    vdd  0  {vdd}
ven    en   0  {vdd}
vinp   inp  0  {vxref}

* bias sink as in the core: a 5 uA mirror output behind a switch on en,
* with its reference fed apart so that i(vdd) is the OTA's alone
vbs    vb   0  {vdd}
iref   vb   bref 5u
xmr    bref bref 0    0  sg13_hv_nmos w=4u l=4u
xms    ibs  bref 0    0  sg13_hv_nmos w=4u l=4u
xsw    ib   en   ibs  0  sg13_hv_nmos w=1u l=0.45u

* DC servo: inn follows out shifted down by vcg - vxref, ac drive through 1 F
eshift fbk  0  out 0 1
vshift fbk  fbs {vcg - vxref}
lfb    fbs  inn 1g
cac    ac   inn 1
vac    ac   0  dc 0 ac 1

xdut   vdd 0 inp inn out ib en lewstim_ota
xcg    out  0  cparasitic c=0.5p

.control
set num_threads=1
save v(out) v(inn) v(inp) i(vdd)

* supply current, from a short transient
tran 10n 2u
meas tran ivdd find i(vdd) at=1.9u
let idd_ua = -ivdd*1e6
echo "idd_ua = $&idd_ua"

* disabled
alter ven dc = 0
tran 10n 2u
meas tran ivdd_off find i(vdd) at=1.9u
let idd_off_na = -ivdd_off*1e9
echo "idd_off_na = $&idd_off_na"
alter ven dc = $&supply

op
let ofs = (v(inn) - v(inp))*1e3
echo "offset_mv = $&ofs"

* gain and unity-gain frequency at three output levels
foreach level 0.7 1.2 2.0
  alterparam vcg = $level
  reset
  ac dec 40 10 1g
  let gain = db(v(out)/v(inn))
  let ph = 180/pi*cph(v(out)/v(inn))
  meas ac gdc find gain at=10
  meas ac gbw when gain=0
  meas ac phu find ph when gain=0
  let gdb = gdc
  let ug = gbw/1e6
  echo "gain_db_at_$level = $&gdb"
  echo "gbw_mhz_at_$level = $&ug"
  echo "phase_deg_at_$level = $&phu"
end
.endc
.end

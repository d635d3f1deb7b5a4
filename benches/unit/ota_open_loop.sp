* ------------------------------------------------------------------------------
* ota_open_loop.sp    OTA gain, bandwidth, swing and supply current
* ------------------------------------------------------------------------------

.param vxref=0.4 vcg=1.2

vdd    vdd  0  {vdd}
ven    en   0  {vdd}
vinp   inp  0  {vxref}
ib     ib   0  5u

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

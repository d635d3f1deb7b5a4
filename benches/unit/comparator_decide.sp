* ------------------------------------------------------------------------------
* comparator_decide.sp    Comparator decisions, flip point and supply current
* ------------------------------------------------------------------------------

.param tstep=4u ib_bias=5u
Vdd     vdd   0 {vdd}
Vbe     vbe   0 {vdd}
Vdl     vddd  0 {vddd}

* ---------------------------------------------------------------- reference and replica
* The reference comes on with en. The replica is a wide-swing cascode mirror
* of iset, iset0 trims the mirror and istep steps the difference current at
* the start of each reset.
Iref    vbe   in    PWL(0 0 0.5u 0 0.505u 63u)
Vrm     in    rd    0
XMc     rd    vcas  rs  0  sg13_hv_nmos w=20u l=1u
XMr     rs    vgr   0   0  sg13_hv_nmos w=20u l=2u
XMdc    vgr   vcas  ds  0  sg13_hv_nmos w=20u l=1u
XMd     ds    vgr   0   0  sg13_hv_nmos w=20u l=2u
Iset0   vbe   vgr   63u
Istep   vgr   0     PWL(0 0 {tstep} 0 {tstep+50n} -15u {2*tstep} -15u {2*tstep+50n} 0.1u
+                       {3*tstep} 0.1u {3*tstep+50n} -0.1u {4*tstep} -0.1u {4*tstep+50n} 15u
+                       {5*tstep} 15u {5*tstep+50n} -0.1u {6*tstep} -0.1u {6*tstep+50n} 0.1u)
Vcas    vcas  0     1.4

* ---------------------------------------------------------------- bias sink from the core
Iib     ib    0     PWL(0 0 0.5u 0 0.505u {ib_bias})

* ---------------------------------------------------------------- logic, 1 kOhm and 5 ns edges
Ven     ens   0     PWL(0 0 0.5u 0 0.505u {vdd})
Ren     ens   en    1k
Vrst    rsts  0     PULSE({vdd} 0 {tstep-2u} 5n 5n 2u {tstep})
Rrst    rsts  rst   1k
Vclk    clks  0     PULSE(0 {vdd} {tstep-1u} 5n 5n 1u {tstep})
Rclk    clks  clk   1k

X1      vdd 0 in clk rst en ib out lewstim_comparator
XL      vddd 0 out outl lewstim_leveldown

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out) v(in) v(vdd) i(Vrm) i(Vdd)

* ---------------------------------------------------------------- mirror trim
* Istep is zero in the first cycle, so the replica current read there gives
* the offset of the bench mirror.
tran 2n 4u 0 10n
meas tran irep0 avg i(Vrm) from=2u to=3u
set irep0 = "$&irep0"
let iset = 63e-6*63e-6/$irep0
alter Iset0 dc = $&iset
tran 2n 4u 0 10n
meas tran irep1 avg i(Vrm) from=2u to=3u
let trim_na = (63e-6 - irep1)*1e9
echo "mirror_residue_na = $&trim_na"

* ---------------------------------------------------------------- decisions
* Cycles 2 to 7 step the difference by -15, +0.1, -0.1, +15, -0.1 and +0.1 uA
* from the balanced replica, and out is read 0.5 us after each strobe ends.
tran 2n 29u 0 10n
let k = 2
while k <= 7
  let tint0 = k*4e-6 - 2e-6
  let tint1 = k*4e-6 - 1e-6
  let tread = k*4e-6 + 0.5e-6
  meas tran irep avg i(Vrm) from=$&tint0 to=$&tint1
  meas tran vout find v(out) at=$&tread
  meas tran vsup find v(vdd) at=$&tread
  let diff_na = (63e-6 - irep)*1e9
  let bit = vout gt vsup/2
  echo "cycle $&k: difference $&diff_na nA, out $&bit"
  if k = 2
    echo "dec_m15u = $&bit"
  end
  if k = 3
    echo "dec_p100n = $&bit"
    echo "diff_p100n_na = $&diff_na"
  end
  if k = 4
    echo "dec_m100n = $&bit"
    echo "diff_m100n_na = $&diff_na"
  end
  if k = 5
    echo "dec_p15u = $&bit"
  end
  if k = 6
    echo "dec_m100n_after_rail = $&bit"
  end
  if k = 7
    echo "dec_p100n_after_rail = $&bit"
  end
  let k = k + 1
end
meas tran vres_lo find v(in) at=5.99u
meas tran vres_hi find v(in) at=17.99u
echo "in_reset_low_v = $&vres_lo"
echo "in_reset_high_v = $&vres_hi"
let half = vsup/2
meas tran tclk when v(out)=$&half rise=1 from=10u
let tdec_ns = (tclk - 11e-6)*1e9
echo "decide_delay_ns = $&tdec_ns"
meas tran idd avg i(Vdd) from=1.5u to=1.9u
let idd_on_ua = -idd*1e6
echo "idd_on_ua = $&idd_on_ua"

* ---------------------------------------------------------------- flip point
* Bisection on the replica current. Each run has two cycles, the first one
* deciding 2 uA of either sign, so a decision that leans on the last one
* shows up. The flip point is the measured difference midway between the
* last high and low decisions.
foreach prior 2e-6 -2e-6
  set clo = -300e-9
  set chi = 300e-9
  set mlo = -300e-9
  set mhi = 300e-9
  repeat 9
    let dmid = ($clo + $chi)/2
    let iset = (63e-6 - dmid)*63e-6/$irep0
    let ifirst = $prior - dmid
    set cmid = "$&dmid"
    alter Iset0 dc = $&iset
    alter Istep pwl = [ 0 $&ifirst 4e-6 $&ifirst 4.05e-6 0 ]
    tran 2n 8u 0 10n
    meas tran irep avg i(Vrm) from=6u to=7u
    meas tran vout find v(out) at=8u
    meas tran vsup find v(vdd) at=8u
    let dmeas = 63e-6 - irep
    if vout gt vsup/2
      set chi = $cmid
      set mhi = "$&dmeas"
    else
      set clo = $cmid
      set mlo = "$&dmeas"
    end
  end
  let flip = ($mlo + $mhi)/2*1e9
  let bracket = ($mhi - $mlo)*1e9
  if $prior gt 0
    echo "flip_after_high_na = $&flip"
    echo "bracket_after_high_na = $&bracket"
  else
    echo "flip_after_low_na = $&flip"
    echo "bracket_after_low_na = $&bracket"
  end
end

* ---------------------------------------------------------------- disabled
alter Ven pwl = [ 0 0 1e-6 0 ]
alter Iib pwl = [ 0 0 1e-6 0 ]
alter Vclk pulse = [ 0 0 0 5e-9 5e-9 1e-6 4e-6 ]
alter Vrst pulse = [ 0 0 0 5e-9 5e-9 1e-6 4e-6 ]
alter Iref pwl = [ 0 0 1e-6 0 ]
alter Iset0 dc = 0
alter Istep pwl = [ 0 0 1e-6 0 ]
tran 2n 8u 0 10n
meas tran idd_off avg i(Vdd) from=4u to=8u
meas tran vout_off max v(out) from=1u to=8u
meas tran vin_off max v(in) from=4u to=8u
let idd_off_na = -idd_off*1e9
echo "idd_off_na = $&idd_off_na"
echo "out_off_v = $&vout_off"
echo "in_off_v = $&vin_off"
.endc
.end

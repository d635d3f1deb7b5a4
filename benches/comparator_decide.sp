* lewstim comparator_decide: decisions and decision offset of the comparator
* ------------------------------------------------------------------------------
* comparator_decide.sp    Comparator decisions and decision offset
* ------------------------------------------------------------------------------

.param tstep=4u ib_bias=5u
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* ---------------------------------------------------------------- comparator, shifter and flop input
X1      vdd 0 in clk rst en ib out lewstim_comparator
XL      vddd 0 out outl lewstim_leveldown
XCw     outl  0     cparasitic c=20f
Xload   outn outl vddd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Tolerances are tightened from ngspice's defaults, because the decisions turn
* on 1 nA integrated over 1 us. At the defaults one strobe at fast and cold
* stopped with "timestep too small" at the input node.
option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
save v(out) v(in) v(vdd) i(Vrm) i(Vdd)

* ---------------------------------------------------------------- decision table
* One row a decision: the decision before it (1 high, -1 low, 0 none), the
* replica current less the reference in nA, and the decision (1 high). The
* rows are made before the first analysis so that they outlive its plot, and
* start at -9 so that a row left unfilled is refused.
let prior = vector(42)*0 - 9
let excess = vector(42)*0
let decision = vector(42)*0 - 9
let filled = vector(2)*0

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
let residue_na = (irep1 - 63e-6)*1e9
echo "bench mirror residue after trim: $&residue_na nA"

* ---------------------------------------------------------------- fixed decisions
* Cycles 2 to 7 step the difference by -15, +0.1, -0.1, +15, -0.1 and +0.1 uA
* from the balanced replica, and out is read 0.5 us after each strobe ends.
tran 2n 29u 0 10n
let last = 0
let k = 2
while k <= 7
  let tint0 = k*4e-6 - 2e-6
  let tint1 = k*4e-6 - 1e-6
  let tread = k*4e-6 + 0.5e-6
  meas tran irep avg i(Vrm) from=$&tint0 to=$&tint1
  meas tran vout find v(out) at=$&tread
  meas tran vsup find v(vdd) at=$&tread
  let bit = vout gt vsup/2
  let at = filled[0]
  let prior[at] = last
  let excess[at] = (irep - 63e-6)*1e9
  let decision[at] = bit
  let filled[0] = filled[0] + 1
  let last = 2*bit - 1
  let k = k + 1
end
meas tran vres_lo find v(in) at=5.99u
meas tran vres_hi find v(in) at=17.99u
echo "input at reset after a low and a high decision: $&vres_lo V, $&vres_hi V"
let half = vsup/2
meas tran tclk when v(out)=$&half rise=1 from=10u
let tdec_ns = (tclk - 11e-6)*1e9
echo "decision delay after the strobe: $&tdec_ns ns"
meas tran idd avg i(Vdd) from=1.5u to=1.9u
let idd_on_ua = -idd*1e6
echo "supply current, enabled: $&idd_on_ua uA"

* ---------------------------------------------------------------- flip point
* Bisection on the replica current. Each run has two cycles, the first one
* deciding 2 uA of either sign, so that a decision leaning on the one before
* shows up. Both cycles of every run go into the table.
foreach first 2e-6 -2e-6
  set clo = -300e-9
  set chi = 300e-9
  repeat 9
    let dmid = ($clo + $chi)/2
    let iset = (63e-6 - dmid)*63e-6/$irep0
    let ifirst = $first - dmid
    set cmid = "$&dmid"
    alter Iset0 dc = $&iset
    alter Istep pwl = [ 0 $&ifirst 4e-6 $&ifirst 4.05e-6 0 ]
    tran 2n 8u 0 10n
    meas tran irep_a avg i(Vrm) from=2u to=3u
    meas tran vout_a find v(out) at=4.5u
    meas tran irep_b avg i(Vrm) from=6u to=7u
    meas tran vout_b find v(out) at=8u
    meas tran vsup find v(vdd) at=8u
    let bit_a = vout_a gt vsup/2
    let bit_b = vout_b gt vsup/2
    let at = filled[0]
    let prior[at] = 0
    let excess[at] = (irep_a - 63e-6)*1e9
    let decision[at] = bit_a
    let prior[at + 1] = 2*bit_a - 1
    let excess[at + 1] = (irep_b - 63e-6)*1e9
    let decision[at + 1] = bit_b
    let filled[0] = filled[0] + 2
    if bit_b
      set chi = $cmid
    else
      set clo = $cmid
    end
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
let idd_off_na = -idd_off*1e9
echo "supply current, disabled: $&idd_off_na nA, output at most $&vout_off V"

* ---------------------------------------------------------------- table
let row = vector(42)
let prior_decision = prior
let excess_na = excess
let decided_high = decision
setscale row
wrdata comparator.txt prior_decision excess_na decided_high
rusage totiter traniter
.endc
.end

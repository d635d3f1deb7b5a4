* lewstim model comparator: decision offset and delay
* ------------------------------------------------------------------------------
* comparator.sp    Comparator flip points and decision delay
* ------------------------------------------------------------------------------
* Cycles follow the controller at 1 MHz: reset for two cycles, integrate for
* one, strobe for one.

.param ib_bias=5u

Vdd     vdd   0 {vdd}
Vbe     vbe   0 {vdd}
Vdl     vddd  0 {vddd}

* ---------------------------------------------------------------- reference and replica
* The replica is a wide-swing cascode mirror of iset less istep. istep moves
* the replica current once a cycle, at each cycle's start.
Iref    vbe   in    PWL(0 0 0.5u 0 0.505u 63u)
Vrm     in    rd    0
XMc     rd    vcas  rs  0  sg13_hv_nmos w=20u l=1u
XMr     rs    vgr   0   0  sg13_hv_nmos w=20u l=2u
XMdc    vgr   vcas  ds  0  sg13_hv_nmos w=20u l=1u
XMd     ds    vgr   0   0  sg13_hv_nmos w=20u l=2u
Iset    vbe   vgr   63u
Istep   vgr   0     0
Vcas    vcas  0     1.4

* ---------------------------------------------------------------- bias sink from the core
Iib     ib    0     PWL(0 0 0.5u 0 0.505u {ib_bias})

* ---------------------------------------------------------------- logic, 1 kOhm and 5 ns edges
Ven     ens   0     PWL(0 0 0.5u 0 0.505u {vdd})
Ren     ens   en    1k
Vrst    rsts  0     PULSE({vdd} 0 2u 5n 5n 2u 4u)
Rrst    rsts  rst   1k
Vclk    clks  0     PULSE(0 {vdd} 3u 5n 5n 1u 4u)
Rclk    clks  clk   1k

* ---------------------------------------------------------------- comparator, shifter and flop input
X1      vdd 0 in clk rst en ib out lewstim_comparator
XL      vddd 0 out outl lewstim_leveldown
XCw     outl  0     cparasitic c=20f
Xload   outn outl vddd 0 sg13g2_inv_1

.csparam supply={vdd}
.csparam logic={vddd}
.save v(outl) v(clk) i(Vrm)

.control
set wr_singlescale
set wr_vecnames

* Tight tolerances, because a decision turns on 1 nA integrated over 1 us.
option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------- decision table
* One row a decision: the decision before it (1 high, -1 low), the replica
* current less the reference in nA, and the decision (1 high). Rows start
* at -9 so that one left unfilled is refused. Every vector that a later run
* reads is made before the first analysis, so that it outlives that plot.
let prior = vector(16)*0 - 9
let excess = vector(16)*0
let decision = vector(16)*0 - 9
let filled = vector(2)*0
let gain = vector(2)*0 + 1
let low_lo = vector(2)*0 - 16e-9
let low_hi = vector(2)*0 + 16e-9
let high_lo = vector(2)*0 - 16e-9
let high_hi = vector(2)*0 + 16e-9
let step = vector(2)*0

* ---------------------------------------------------------------- mirror and delay
* A high decision 2 uA below the reference gives the delay from the clock to
* the shifted output, whose first rise it is. The second cycle, with no step,
* trims the bench mirror.
alter Istep pwl = [ 0 2e-6 4e-6 2e-6 4.05e-6 0 ]
tran 2n 8u 0 10n
let clk_half = supply/2
let out_half = logic/2
meas tran delay trig v(clk) val=$&clk_half rise=1 targ v(outl) val=$&out_half rise=1
meas tran irep_0 avg i(Vrm) from=6u to=7u
let gain[0] = irep_0/63e-6
let iset = 63e-6/gain[0]
alter Iset dc = $&iset
let delay_ns = delay*1e9
echo "decision_delay_ns = $&delay_ns"
let mirror_error_na = (irep_0 - 63e-6)*1e9
echo "bench mirror error before trim: $&mirror_error_na nA"
destroy

* ---------------------------------------------------------------- flip points
* Four cycles a run: 2 uA above the reference, the point after a low
* decision, 2 uA below, the point after a high one. Both points are bisected
* at once, and a high decision moves the lower end of the bracket up.
while step[0] < 4
  let s1 = -2e-6/gain[0]
  let s2 = -(low_lo[0] + low_hi[0])/(2*gain[0])
  let s3 = 2e-6/gain[0]
  let s4 = -(high_lo[0] + high_hi[0])/(2*gain[0])
  alter Istep pwl = [ 0 $&s1 4e-6 $&s1 4.05e-6 $&s2 8e-6 $&s2 8.05e-6 $&s3 12e-6 $&s3 12.05e-6 $&s4 ]
  tran 2n 16.6u 0 10n
  let k = 0
  let last = 0
  while k < 4
    let tint0 = k*4e-6 + 2e-6
    let tint1 = k*4e-6 + 3e-6
    let tread = k*4e-6 + 4.5e-6
    meas tran irep avg i(Vrm) from=$&tint0 to=$&tint1
    meas tran vout find v(outl) at=$&tread
    let bit = vout gt logic/2
    let at = filled[0]
    let prior[at] = last
    let excess[at] = (irep - 63e-6)*1e9
    let decision[at] = bit
    let filled[0] = filled[0] + 1
    let last = 2*bit - 1
    let k = k + 1
  end
  let at = filled[0]
  let middle = (low_lo[0] + low_hi[0])/2
  if decision[at - 3]
    let low_lo[0] = middle
  else
    let low_hi[0] = middle
  end
  let middle = (high_lo[0] + high_hi[0])/2
  if decision[at - 1]
    let high_lo[0] = middle
  else
    let high_hi[0] = middle
  end
  destroy
  let step[0] = step[0] + 1
end

* ---------------------------------------------------------------- table
let row = vector(16)
let prior_decision = prior
let excess_na = excess
let decided_high = decision
setscale row
wrdata comparator.txt prior_decision excess_na decided_high
.endc

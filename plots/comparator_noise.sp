* lewstim comparator noise: preamplifier noise referred to the input current
* ------------------------------------------------------------------------------
* comparator_noise.sp    Comparator noise at the integration operating point
* ------------------------------------------------------------------------------
* The comparator is held as during integration: enabled, reset switch open,
* latch precharged and in at vcm. ngspice has no periodic noise analysis, so
* .noise at this point stands in for the integration window.

Vdd     vdd   0     {vdd}
Ven     en    0     {vdd}
Vrst    rst   0     0
Vclk    clk   0     0
Iib     ib    0     5u
X1      vdd 0 in clk rst en ib out lewstim_comparator

* ---------------------------------------------------------------- input
* Iin is the difference current that the comparison node integrates. Ghold
* pins in to vcm at DC with a noiseless 1 nS, a pole at 80 Hz on the 2 pF
* integrator, well below the band.
Iin     0     in    dc 0 ac 1
Ghold   in    0     in x1.vcm 1n

.control
* KLU leaves .noise wrong, so the default solver is kept.
option sparse
set wr_singlescale
set wr_vecnames
op
let vin = v(in)
let vcm = v(x1.vcm)
let vpin = v(x1.pin)
let vpref = v(x1.pref)
echo "operating point: in $&vin V, vcm $&vcm V, pin $&vpin V, pref $&vpref V"

noise v(x1.pin, x1.pref) Iin dec 20 100 100meg 1
setplot noise1
wrdata comparator_noise.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_devices.txt
.endc

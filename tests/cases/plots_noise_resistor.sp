* plots noise resistor: 1 MOhm driven by a current source, known 4kT/R
* ------------------------------------------------------------------------------
* plots_noise_resistor.sp    Resistor whose input current noise is 4kT/R
* ------------------------------------------------------------------------------

Iin     0     out   dc 0 ac 1
R1      out   0     1meg

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
noise v(out) Iin dec 20 100 100meg
setplot noise1
wrdata resistor_noise.txt inoise_spectrum onoise_spectrum
.endc
.end

* lewstim stability: sink regulation loop by double injection, codes 1 and 63, 100 Ohm and 2 kOhm
.include static_sink.inc

* The OTA output reaches the cascode gate through the probe. vprb carries the
* voltage injection and iprb the current injection into the OTA side.
Xota   vdd 0 vxref x out ib_ota se lewstim_ota
Vprb   cg    out   dc 0 ac 1
Iprb   0     out   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach code 1 63
  foreach load 100 2000
    alter vcode dc = $code
    alter rload = $load

    * voltage injection
    alter vprb acmag = 1
    alter iprb acmag = 0
    ac dec 20 1 1g
    let vout = v(out)
    let vcg = v(cg)
    set voltage_plot = $curplot

    * current injection
    alter vprb acmag = 0
    alter iprb acmag = 1
    ac dec 20 1 1g
    let iprobe = i(vprb)
    let out_re = real({$voltage_plot}.vout)
    let out_im = imag({$voltage_plot}.vout)
    let cg_re = real({$voltage_plot}.vcg)
    let cg_im = imag({$voltage_plot}.vcg)
    let probe_re = real(iprobe)
    let probe_im = imag(iprobe)
    wrdata loop_code{$code}_load{$load}.txt out_re out_im cg_re cg_im probe_re probe_im
  end
end
rusage totiter traniter
.endc

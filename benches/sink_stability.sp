* lewstim sink stability: drawn core and OTA alone, double injection, codes 1 and 63, 100 Ohm and 2 kOhm
* ------------------------------------------------------------------------------
* sink_stability.sp    Sink loop gain without the bridge
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ibias 10u
Vrep   rep   0     {vdd/2}
Vicmp  vdd   ib_cmp 0

* ---------------------------------------------------------------- logic inputs
* Reset trim code 16, sink enabled, replica off. Every input reaches the
* core through 1 kOhm.
.func bit(value, index) {floor((value + 0.5)/2**index) - 2*floor((value + 0.5)/2**(index + 1))}
Vcode  code  0     63
Bc5    sc5   0     v = {vdd}*bit(v(code), 5)
Bc4    sc4   0     v = {vdd}*bit(v(code), 4)
Bc3    sc3   0     v = {vdd}*bit(v(code), 3)
Bc2    sc2   0     v = {vdd}*bit(v(code), 2)
Bc1    sc1   0     v = {vdd}*bit(v(code), 1)
Bc0    sc0   0     v = {vdd}*bit(v(code), 0)
Vt4    st4   0     {vdd}
Vt3    st3   0     0
Vt2    st2   0     0
Vt1    st1   0     0
Vt0    st0   0     0
Vhf    shf   0     0
Vse    sse   0     {vdd}
Vre    sre   0     0
Rc5    sc5   c5    1k
Rc4    sc4   c4    1k
Rc3    sc3   c3    1k
Rc2    sc2   c2    1k
Rc1    sc1   c1    1k
Rc0    sc0   c0    1k
Rt4    st4   t4    1k
Rt3    st3   t3    1k
Rt2    st2   t2    1k
Rt1    st1   t1    1k
Rt0    st0   t0    1k
Rhf    shf   hf    1k
Rse    sse   se    1k
Rre    sre   re    1k

* ---------------------------------------------------------------- sink and OTA
* The OTA output reaches the cascode gate through the probe. vprb carries the
* voltage injection and iprb the current injection into the OTA side.
Xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 se re cg x sink rep vxref ib_ota ib_cmp lewstim_core
Xota   vdd 0 vxref x out ib_ota se lewstim_ota
Vprb   cg    out   dc 0 ac 1
Iprb   0     out   dc 0 ac 0

* ---------------------------------------------------------------- load
* Rbridgep and Rbridgen stand for the bridge's on switches (phase A, P1 and
* N2). Their values are ron_p_ohm and ron_n_ohm of benches/unit/hbridge_ron.sp,
* tt, schematic. The electrode wiring keeps its 0.3 pF a side.
Rbridgep vdd  e1   23.6
Rload    e1   e2   1k
Rbridgen e2   sink 21.3
XCe1     e1   0    cparasitic c=0.3p
XCe2     e2   0    cparasitic c=0.3p

.control
set num_threads=1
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
.end

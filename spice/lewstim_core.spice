* ------------------------------------------------------------------------------
* lewstim_core.spice    Trimmed bias, 6-bit sink DAC and replica
* ------------------------------------------------------------------------------

.subckt lewstim_core vdd vss ibias trim4 trim3 trim2 trim1 trim0 half
+ code5 code4 code3 code2 code1 code0 sink_en rep_en cg x sink rep vxref
+ ib_ota ib_cmp

* ---------------------------------------------------------------- input mirror
* ibias (10 uA) sets 0.244 uA in every 1 um finger of the 12 um long mirror
* family, about 0.25 V of overdrive.
XMin   gin  gin  vss  vss  sg13_hv_nmos w=41u   l=12u  ng=41   $ 41 fingers of the trim unit, 10 uA
XMic   ibias ibias gin vss sg13_hv_nmos w=8u    l=1u   ng=2    $ cascode diode, sets the leg cascode gate

* ---------------------------------------------------------------- trim DAC
* The leg current is (50 + trim + half/2) unit currents, 16.2 uA at code 16,
* so one step is 1.5 % of the reset value. Every unit is its own instance
* (12 um2 of gate, about 1.3 % sigma) and has its own series switch.
XMtb   tb   gin  vss  vss  sg13_hv_nmos w=50u   l=12u  ng=50   $ base, 50 units
XStb   tsum vdd  tb   vss  sg13_hv_nmos w=2u    l=0.45u        $ dummy switch, always on

* trim0, one unit
XMt0a  t0a  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt0a  tsum trim0 t0a vss  sg13_hv_nmos w=0.5u  l=0.45u        $ switch, 0.3 mV drop

* trim1, two units
XMt1a  t1a  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt1a  tsum trim1 t1a vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt1b  t1b  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt1b  tsum trim1 t1b vss  sg13_hv_nmos w=0.5u  l=0.45u

* trim2, four units
XMt2a  t2a  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt2a  tsum trim2 t2a vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt2b  t2b  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt2b  tsum trim2 t2b vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt2c  t2c  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt2c  tsum trim2 t2c vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt2d  t2d  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt2d  tsum trim2 t2d vss  sg13_hv_nmos w=0.5u  l=0.45u

* trim3, eight units
XMt3a  t3a  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3a  tsum trim3 t3a vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3b  t3b  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3b  tsum trim3 t3b vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3c  t3c  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3c  tsum trim3 t3c vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3d  t3d  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3d  tsum trim3 t3d vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3e  t3e  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3e  tsum trim3 t3e vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3f  t3f  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3f  tsum trim3 t3f vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3g  t3g  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3g  tsum trim3 t3g vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt3h  t3h  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt3h  tsum trim3 t3h vss  sg13_hv_nmos w=0.5u  l=0.45u

* trim4, sixteen units
XMt4a  t4a  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4a  tsum trim4 t4a vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4b  t4b  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4b  tsum trim4 t4b vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4c  t4c  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4c  tsum trim4 t4c vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4d  t4d  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4d  tsum trim4 t4d vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4e  t4e  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4e  tsum trim4 t4e vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4f  t4f  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4f  tsum trim4 t4f vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4g  t4g  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4g  tsum trim4 t4g vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4h  t4h  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4h  tsum trim4 t4h vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4i  t4i  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4i  tsum trim4 t4i vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4j  t4j  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4j  tsum trim4 t4j vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4k  t4k  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4k  tsum trim4 t4k vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4l  t4l  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4l  tsum trim4 t4l vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4m  t4m  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4m  tsum trim4 t4m vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4n  t4n  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4n  tsum trim4 t4n vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4o  t4o  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4o  tsum trim4 t4o vss  sg13_hv_nmos w=0.5u  l=0.45u
XMt4p  t4p  gin  vss  vss  sg13_hv_nmos w=1u    l=12u
XSt4p  tsum trim4 t4p vss  sg13_hv_nmos w=0.5u  l=0.45u

* half-step unit, switched on for good at the end of calibration
XMth   th   gin  vss  vss  sg13_hv_nmos w=1u    l=24u          $ half a unit current at the same width
XSth   tsum half th   vss  sg13_hv_nmos w=0.5u  l=0.45u

* leg cascode holds the summing node near the input diode's drain voltage
XMtc   leg  ibias tsum vss sg13_hv_nmos w=8u    l=1u   ng=2

* ---------------------------------------------------------------- PMOS return
XMpd   leg  leg  vdd  vdd  sg13_hv_pmos w=16u   l=2u   ng=2    $ 16 uA diode, long for lambda
XMpo1  vg   leg  vdd  vdd  sg13_hv_pmos w=16u   l=2u   ng=2    $ 2 x 16 uA into the reference diode
XMpo2  vg   leg  vdd  vdd  sg13_hv_pmos w=16u   l=2u   ng=2
XMpv   vc   leg  vdd  vdd  sg13_hv_pmos w=4u    l=2u           $ 4 uA for the cascode bias

* ---------------------------------------------------------------- reference diode
* Two DAC-sized units at 32 uA give the gate line about 200 uS, so 19 pF of
* gates settle in about 1 us. Their drains sit at vxref behind dummy switches,
* exactly as the DAC units sit at x behind theirs.
XMra   ra   vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSra   vxref vdd ra   vss  sg13_hv_nmos w=2u    l=0.45u        $ dummy of the unit switch
XMrb   rb   vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSrb   vxref vdd rb   vss  sg13_hv_nmos w=2u    l=0.45u
XMrc   vg   vc   vxref vss sg13_hv_nmos w=10u   l=1u           $ cascode, 32 uA

* cascode bias: self-cascode pair puts vxref near 0.4 V
XMca   vc   vc   vq   vss  sg13_hv_nmos w=1.25u l=1u           $ same density as XMrc
XMcb   vq   vc   vss  vss  sg13_hv_nmos w=0.5u  l=4u           $ triode, sets vq

* ---------------------------------------------------------------- bias taps
XMbo   bo   gin  vss  vss  sg13_hv_nmos w=20u   l=12u  ng=20   $ 4.9 uA for the OTA
XMboc  bos  ibias bo  vss  sg13_hv_nmos w=4u    l=1u
XSbo   ib_ota sink_en bos vss sg13_hv_nmos w=1u l=0.45u
XMbc   bc   gin  vss  vss  sg13_hv_nmos w=20u   l=12u  ng=20   $ 4.9 uA for the comparator
XMbcc  bcs  ibias bc  vss  sg13_hv_nmos w=4u    l=1u
XSbc   ib_cmp rep_en bcs vss sg13_hv_nmos w=1u  l=0.45u

* ---------------------------------------------------------------- DAC array
* 16 uA units of 90 um2 (about 0.5 % sigma at 0.3 V overdrive), each with a
* 2 um switch (about 20 mV at 16 uA) into x.
XMd0a  d0a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd0a  x    code0 d0a vss  sg13_hv_nmos w=2u    l=0.45u

XMd1a  d1a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd1a  x    code1 d1a vss  sg13_hv_nmos w=2u    l=0.45u
XMd1b  d1b  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd1b  x    code1 d1b vss  sg13_hv_nmos w=2u    l=0.45u

XMd2a  d2a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd2a  x    code2 d2a vss  sg13_hv_nmos w=2u    l=0.45u
XMd2b  d2b  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd2b  x    code2 d2b vss  sg13_hv_nmos w=2u    l=0.45u
XMd2c  d2c  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd2c  x    code2 d2c vss  sg13_hv_nmos w=2u    l=0.45u
XMd2d  d2d  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd2d  x    code2 d2d vss  sg13_hv_nmos w=2u    l=0.45u

XMd3a  d3a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3a  x    code3 d3a vss  sg13_hv_nmos w=2u    l=0.45u
XMd3b  d3b  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3b  x    code3 d3b vss  sg13_hv_nmos w=2u    l=0.45u
XMd3c  d3c  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3c  x    code3 d3c vss  sg13_hv_nmos w=2u    l=0.45u
XMd3d  d3d  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3d  x    code3 d3d vss  sg13_hv_nmos w=2u    l=0.45u
XMd3e  d3e  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3e  x    code3 d3e vss  sg13_hv_nmos w=2u    l=0.45u
XMd3f  d3f  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3f  x    code3 d3f vss  sg13_hv_nmos w=2u    l=0.45u
XMd3g  d3g  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3g  x    code3 d3g vss  sg13_hv_nmos w=2u    l=0.45u
XMd3h  d3h  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd3h  x    code3 d3h vss  sg13_hv_nmos w=2u    l=0.45u

XMd4a  d4a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4a  x    code4 d4a vss  sg13_hv_nmos w=2u    l=0.45u
XMd4b  d4b  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4b  x    code4 d4b vss  sg13_hv_nmos w=2u    l=0.45u
XMd4c  d4c  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4c  x    code4 d4c vss  sg13_hv_nmos w=2u    l=0.45u
XMd4d  d4d  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4d  x    code4 d4d vss  sg13_hv_nmos w=2u    l=0.45u
XMd4e  d4e  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4e  x    code4 d4e vss  sg13_hv_nmos w=2u    l=0.45u
XMd4f  d4f  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4f  x    code4 d4f vss  sg13_hv_nmos w=2u    l=0.45u
XMd4g  d4g  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4g  x    code4 d4g vss  sg13_hv_nmos w=2u    l=0.45u
XMd4h  d4h  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4h  x    code4 d4h vss  sg13_hv_nmos w=2u    l=0.45u
XMd4i  d4i  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4i  x    code4 d4i vss  sg13_hv_nmos w=2u    l=0.45u
XMd4j  d4j  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4j  x    code4 d4j vss  sg13_hv_nmos w=2u    l=0.45u
XMd4k  d4k  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4k  x    code4 d4k vss  sg13_hv_nmos w=2u    l=0.45u
XMd4l  d4l  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4l  x    code4 d4l vss  sg13_hv_nmos w=2u    l=0.45u
XMd4m  d4m  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4m  x    code4 d4m vss  sg13_hv_nmos w=2u    l=0.45u
XMd4n  d4n  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4n  x    code4 d4n vss  sg13_hv_nmos w=2u    l=0.45u
XMd4o  d4o  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4o  x    code4 d4o vss  sg13_hv_nmos w=2u    l=0.45u
XMd4p  d4p  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd4p  x    code4 d4p vss  sg13_hv_nmos w=2u    l=0.45u

XMd5a  d5a  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5a  x    code5 d5a vss  sg13_hv_nmos w=2u    l=0.45u
XMd5b  d5b  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5b  x    code5 d5b vss  sg13_hv_nmos w=2u    l=0.45u
XMd5c  d5c  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5c  x    code5 d5c vss  sg13_hv_nmos w=2u    l=0.45u
XMd5d  d5d  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5d  x    code5 d5d vss  sg13_hv_nmos w=2u    l=0.45u
XMd5e  d5e  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5e  x    code5 d5e vss  sg13_hv_nmos w=2u    l=0.45u
XMd5f  d5f  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5f  x    code5 d5f vss  sg13_hv_nmos w=2u    l=0.45u
XMd5g  d5g  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5g  x    code5 d5g vss  sg13_hv_nmos w=2u    l=0.45u
XMd5h  d5h  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5h  x    code5 d5h vss  sg13_hv_nmos w=2u    l=0.45u
XMd5i  d5i  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5i  x    code5 d5i vss  sg13_hv_nmos w=2u    l=0.45u
XMd5j  d5j  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5j  x    code5 d5j vss  sg13_hv_nmos w=2u    l=0.45u
XMd5k  d5k  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5k  x    code5 d5k vss  sg13_hv_nmos w=2u    l=0.45u
XMd5l  d5l  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5l  x    code5 d5l vss  sg13_hv_nmos w=2u    l=0.45u
XMd5m  d5m  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5m  x    code5 d5m vss  sg13_hv_nmos w=2u    l=0.45u
XMd5n  d5n  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5n  x    code5 d5n vss  sg13_hv_nmos w=2u    l=0.45u
XMd5o  d5o  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5o  x    code5 d5o vss  sg13_hv_nmos w=2u    l=0.45u
XMd5p  d5p  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5p  x    code5 d5p vss  sg13_hv_nmos w=2u    l=0.45u
XMd5q  d5q  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5q  x    code5 d5q vss  sg13_hv_nmos w=2u    l=0.45u
XMd5r  d5r  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5r  x    code5 d5r vss  sg13_hv_nmos w=2u    l=0.45u
XMd5s  d5s  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5s  x    code5 d5s vss  sg13_hv_nmos w=2u    l=0.45u
XMd5t  d5t  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5t  x    code5 d5t vss  sg13_hv_nmos w=2u    l=0.45u
XMd5u  d5u  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5u  x    code5 d5u vss  sg13_hv_nmos w=2u    l=0.45u
XMd5v  d5v  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5v  x    code5 d5v vss  sg13_hv_nmos w=2u    l=0.45u
XMd5w  d5w  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5w  x    code5 d5w vss  sg13_hv_nmos w=2u    l=0.45u
XMd5x  d5x  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5x  x    code5 d5x vss  sg13_hv_nmos w=2u    l=0.45u
XMd5y  d5y  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5y  x    code5 d5y vss  sg13_hv_nmos w=2u    l=0.45u
XMd5z  d5z  vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5z  x    code5 d5z vss  sg13_hv_nmos w=2u    l=0.45u
XMd5aa d5aa vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5aa x    code5 d5aa vss sg13_hv_nmos w=2u    l=0.45u
XMd5ab d5ab vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5ab x    code5 d5ab vss sg13_hv_nmos w=2u    l=0.45u
XMd5ac d5ac vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5ac x    code5 d5ac vss sg13_hv_nmos w=2u    l=0.45u
XMd5ad d5ad vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5ad x    code5 d5ad vss sg13_hv_nmos w=2u    l=0.45u
XMd5ae d5ae vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5ae x    code5 d5ae vss sg13_hv_nmos w=2u    l=0.45u
XMd5af d5af vg   vss  vss  sg13_hv_nmos w=18u   l=5u   ng=2
XSd5af x    code5 d5af vss sg13_hv_nmos w=2u    l=0.45u

* ---------------------------------------------------------------- output cascode
XMc    sink cg   x    vss  sg13_hv_nmos w=240u  l=0.45u ng=24  $ 0.2 V overdrive at 1 mA, 0.25 V Vds floor

* ---------------------------------------------------------------- replica
* Four units at 63/64 of the DAC width give 63 uA, one sixteenth of full
* scale, under a cascode of one sixteenth of XMc's width and the same gate.
XMq0   q0   vg   vss  vss  sg13_hv_nmos w=17.72u l=5u  ng=2
XSq0   xr   rep_en q0 vss  sg13_hv_nmos w=2u    l=0.45u
XMq1   q1   vg   vss  vss  sg13_hv_nmos w=17.72u l=5u  ng=2
XSq1   xr   rep_en q1 vss  sg13_hv_nmos w=2u    l=0.45u
XMq2   q2   vg   vss  vss  sg13_hv_nmos w=17.72u l=5u  ng=2
XSq2   xr   rep_en q2 vss  sg13_hv_nmos w=2u    l=0.45u
XMq3   q3   vg   vss  vss  sg13_hv_nmos w=17.72u l=5u  ng=2
XSq3   xr   rep_en q3 vss  sg13_hv_nmos w=2u    l=0.45u
XMqc   rep  cg   xr   vss  sg13_hv_nmos w=15u   l=0.45u ng=2   $ XMc / 16

.ends lewstim_core

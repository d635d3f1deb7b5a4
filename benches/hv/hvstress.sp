* lewstim hvstress: voltage stress through HV entry, a pulse, exit and a reset
* ------------------------------------------------------------------------------
* hvstress.sp    Device voltages through every HV mode change
* ------------------------------------------------------------------------------

.param edge=1n

.include hv_fixture.inc

* ---------------------------------------------------------------- sequence
* Half-microsecond steps in the controller's order, since the stress depends
* on the order of the changes and on vhv, not on the length of a cycle. The
* warm-ups stay long enough for vhv to reach its unloaded peak.
*
*    0    off, normal mode
*    0.5  bypass off
*    1.0  vsw and pump on
*    7.0  park1    7.5 A    8.5 park2    9.0 B    10.0 park1
*   10.5  off, pump off and bypass on
*   12.5  vsw off
*   13.0  bypass off
*   13.5  vsw and pump on
*   18.5  park1    19.0 A
*   19.5  reset: bridge off and normal mode at once, with vhv up
Vp1    p1_r   0  pwl(0 0 7u 0 {7u+edge} {vddd} 8.5u {vddd} {8.5u+edge} 0 10u 0 {10u+edge} {vddd} 10.5u {vddd} {10.5u+edge} 0
+                18.5u 0 {18.5u+edge} {vddd} 19.5u {vddd} {19.5u+edge} 0)
Vp2    p2_r   0  pwl(0 0 8.5u 0 {8.5u+edge} {vddd} 10u {vddd} {10u+edge} 0)
Vn1    n1_r   0  pwl(0 {vddd} 7.5u {vddd} {7.5u+edge} 0 9u 0 {9u+edge} {vddd} 19u {vddd} {19u+edge} 0 19.5u 0 {19.5u+edge} {vddd})
Vn2    n2_r   0  pwl(0 {vddd} 7u {vddd} {7u+edge} 0 7.5u 0 {7.5u+edge} {vddd} 9u {vddd} {9u+edge} 0 10.5u 0 {10.5u+edge} {vddd}
+                18.5u {vddd} {18.5u+edge} 0 19u 0 {19u+edge} {vddd})
Vds    ds_r   0  pwl(0 {vddd} 7u {vddd} {7u+edge} 0 10.5u 0 {10.5u+edge} {vddd} 18.5u {vddd} {18.5u+edge} 0 19.5u 0 {19.5u+edge} {vddd})
Vse    se_r   0  pwl(0 0 7u 0 {7u+edge} {vddd} 10.5u {vddd} {10.5u+edge} 0 18.5u 0 {18.5u+edge} {vddd} 19.5u {vddd} {19.5u+edge} 0)
Vby    by_r   0  pwl(0 {vddd} 0.5u {vddd} {0.5u+edge} 0 10.5u 0 {10.5u+edge} {vddd} 13u {vddd} {13u+edge} 0 19.5u 0 {19.5u+edge} {vddd})
Vhe    he_r   0  pwl(0 0 1u 0 {1u+edge} {vddd} 12.5u {vddd} {12.5u+edge} 0 13.5u 0 {13.5u+edge} {vddd} 19.5u {vddd} {19.5u+edge} 0)
Vpe    pe_r   0  pwl(0 0 1u 0 {1u+edge} {vddd} 10.5u {vddd} {10.5u+edge} 0 13.5u 0 {13.5u+edge} {vddd} 19.5u {vddd} {19.5u+edge} 0)
Vrst   rst_r  0  pwl(0 {vddd} 19.5u {vddd} {19.5u+edge} 0)
Rrst   rst_r  0  1meg

* ---------------------------------------------------------------- electrode
Vmeter e1     em  0
Rtis   em     ec  100
Ctis   ec     e2  1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2n 21.5u 0 20n
write hvstress.raw
let iload = i(vmeter)
let sig_p1 = v(p1p)
let sig_p2 = v(p2p)
let sig_n1 = v(n1p)
let sig_n2 = v(n2p)
let sig_rst_n = v(rst_r)
wrdata hvstress.txt iload sig_p1 sig_p2 sig_n1 sig_n2 sig_rst_n
rusage all
.endc
.end

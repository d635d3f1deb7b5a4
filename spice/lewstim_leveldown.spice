* ------------------------------------------------------------------------------
* lewstim_leveldown.spice    Level shifter from vdd to vddd
* ------------------------------------------------------------------------------

.subckt lewstim_leveldown vddd vss a y

* A thick-oxide inverter on vddd takes the full vdd swing at its gates.
xmhn    ab    a     vss   vss  sg13_hv_nmos w=0.5u l=0.45u  $ thick oxide for 3.6 V at a
xmhp    ab    a     vddd  vddd sg13_hv_pmos w=2u   l=0.4u   $ thick oxide, wide for 1.08 V drive
xmln    y     ab    vss   vss  sg13_lv_nmos w=0.5u l=0.13u  $ minimum lv logic
xmlp    y     ab    vddd  vddd sg13_lv_pmos w=1u   l=0.13u  $ minimum lv logic, 2x for balance
.ends lewstim_leveldown

* stress scan case
.include stress_cells.spice
vdd vdd 0 3.3
xdut vdd 0 vhv in out stress_stage
xref vdd in 0 0 sg13_hv_nmos w=1u l=0.45u
xtap well well well well sg13_hv_pmos w=1u l=0.4u
xlvtop in out 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set num_threads=1
tran 1n 10n
write stress.raw v(vdd) v(vhv) v(in) v(out) v(well) v(xdut.mid) v(xdut.low) v(xdut.xinv.n1)
+ v(xdut.xinv.pw) v(xdut.xinv.nw)
.endc
.end

* stress scan case, two levels under the top
.subckt stress_inv vdd vss a y
xmn y a n1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn2 n1 a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xlv y a vss vss sg13_lv_nmos w=1u l=0.13u
xiso pw nw vss isolbox l=6u w=6u
.ends stress_inv

.subckt stress_stage vdd vss vhv in out
xinv vdd vss in mid stress_inv
xnc out vdd low low sg13_hv_nmos w=2u
+ l=0.45u ng=1
xisonc low vdd vss isolbox l=6u w=6u
xps out mid vhv vhv sg13_hv_pmos w=2u l=0.4u ng=1
xcap out vss cparasitic c={2*5f}
.ends stress_stage

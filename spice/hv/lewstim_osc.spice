* ------------------------------------------------------------------------------
* lewstim_osc.spice    Pump clock, three-stage starved ring
* ------------------------------------------------------------------------------

.subckt lewstim_osc vdd vss en ph1 ph2

* ---------------------------------------------------------------- enable
* At enable the rail ties turn off over about 10 ns, so that their channel
* charge drains to the rail and does not kick the ring nodes past it. At
* disable they turn on at once, ahead of the bias.
xmei    enb  en   vss  vss  sg13_hv_nmos w=1u   l=2u    ng=1  $ slow fall with xce
xmeip   enb  en   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ fast rise
xce     enb  vss  cap_cmim w=8u l=8u                           $ 96 fF
xmen    ent  enb  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ fast fall
xmenp   ent  enb  vdd  vdd  sg13_hv_pmos w=1u   l=2u    ng=1  $ slow rise with xcf
xcf     ent  vss  cap_cmim w=8u l=8u                           $ 96 fF

* ---------------------------------------------------------------- bias
* The resistor sets the current, so no loop needs to start. Off when en is low.
xsb     rt   enb  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ series switch, drop small against the resistor
xrb     rt   vbn  vss  rhigh w=0.5u l=380u                     $ 1.04 MOhm, 2.5 uA, 8.4 to 11 MHz over the corners
xmbn    vbn  vbn  vss  vss  sg13_hv_nmos w=4u   l=2u    ng=1  $ NMOS diode
xmbo    vbn  enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ holds the diode off at rest
xmbm    vbp  vbn  vss  vss  sg13_hv_nmos w=4u   l=2u    ng=1  $ copy for the PMOS side
xmbp    vbp  vbp  vdd  vdd  sg13_hv_pmos w=8u   l=2u    ng=1  $ PMOS diode
xmbq    vbp  ent  vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ holds the diode off at rest

* ---------------------------------------------------------------- ring
* At rest r0 is held high, r1 low and r2 high, with no current. Every
* starve node but ns0 is tied to its rail, so the enable edges do not kick
* it past the rail; ns0 is left free because xin0 is on at rest.
xsp0    ps0  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ starve, half the diode
xip0    r0   r2   ps0  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter
xin0    r0   r2   ns0  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter
xsn0    ns0  vbn  vss  vss  sg13_hv_nmos w=2u   l=2u    ng=1  $ starve, half the diode
xhp0    r0   ent  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ holds r0 high at rest
xtp0    ps0  ent  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest

xsp1    ps1  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ starve, half the diode
xip1    r1   r0   ps1  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter
xin1    r1   r0   ns1  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter
xsn1    ns1  vbn  vss  vss  sg13_hv_nmos w=2u   l=2u    ng=1  $ starve, half the diode
xtp1    ps1  ent  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn1    ns1  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

xsp2    ps2  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ starve, half the diode
xip2    r2   r1   ps2  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter
xin2    r2   r1   ns2  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter
xsn2    ns2  vbn  vss  vss  sg13_hv_nmos w=2u   l=2u    ng=1  $ starve, half the diode
xtp2    ps2  ent  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn2    ns2  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

* ---------------------------------------------------------------- phases
* ph1 rests high and ph2 low. ph1 is squared once so that ph2 follows it
* within 0.3 ns.
xqn     sq   r2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ squares the ring edge, light load on r2
xqp     sq   r2   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  $ squares the ring edge, light load on r2
xo1n    ph1  sq   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=1  $ drives ph2 and the pump's split stage
xo1p    ph1  sq   vdd  vdd  sg13_hv_pmos w=16u  l=0.4u  ng=2  $ drives ph2 and the pump's split stage
xo2n    ph2  ph1  vss  vss  sg13_hv_nmos w=6u   l=0.45u ng=1  $ drives the pump's split stage
xo2p    ph2  ph1  vdd  vdd  sg13_hv_pmos w=12u  l=0.4u  ng=2  $ drives the pump's split stage

.ends lewstim_osc

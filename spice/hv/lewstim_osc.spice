* ------------------------------------------------------------------------------
* lewstim_osc.spice    Pump clock, starved ring and two phases
* ------------------------------------------------------------------------------

.subckt lewstim_osc vdd vss ib en ph1 ph2

* ---------------------------------------------------------------- enable
xmei    enb  en   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ logic inverter, minimum
xmeip   enb  en   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ logic inverter, 2x for balance

* ---------------------------------------------------------------- bias from ib
* The diode is parted from ib while disabled, so the core's tap pulls ib to
* vss and no branch carries current.
xmsw    ib   enb  vbp  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ series switch, drop not seen by the diode
xmpb    vbp  en   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ pull-up, off state only
xmpn    vbn  enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ pull-down, off state only
xmb0    vbp  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ reference diode, 2.4 uA, unit
xmb1    vbn  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=2u    ng=1  $ 2.4 uA, one unit
xmb2    vbn  vbn  vss  vss  sg13_hv_nmos w=2u   l=2u    ng=1  $ sink diode, unit

* ---------------------------------------------------------------- starved ring
* Each stage slews its load with the mirrored current, so the period follows
* ib and vdd and hardly the process. At rest r0 is held high and every stage
* rail is tied to its supply, so the ring holds a defined state without
* current and restarts from stage 0 on the first edge of en.
xsp0    ps0  vbp  vdd  vdd  sg13_hv_pmos w=3.5u l=2u    ng=1  $ starve, 7/8 of the diode sets 20 MHz
xip0    r0   r4   ps0  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter, small load
xin0    r0   r4   ns0  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter, small load
xsn0    ns0  vbn  vss  vss  sg13_hv_nmos w=1.75u l=2u   ng=1  $ starve, 7/8 of the diode sets 20 MHz
xhp0    r0   en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ holds r0 high at rest
xtp0    ps0  en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest

xsp1    ps1  vbp  vdd  vdd  sg13_hv_pmos w=3.5u l=2u    ng=1  $ starve, 7/8 of the diode sets 20 MHz
xip1    r1   r0   ps1  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter, small load
xin1    r1   r0   ns1  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter, small load
xsn1    ns1  vbn  vss  vss  sg13_hv_nmos w=1.75u l=2u   ng=1  $ starve, 7/8 of the diode sets 20 MHz
xtp1    ps1  en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn1    ns1  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

xsp2    ps2  vbp  vdd  vdd  sg13_hv_pmos w=3.5u l=2u    ng=1  $ starve, 7/8 of the diode sets 20 MHz
xip2    r2   r1   ps2  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter, small load
xin2    r2   r1   ns2  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter, small load
xsn2    ns2  vbn  vss  vss  sg13_hv_nmos w=1.75u l=2u   ng=1  $ starve, 7/8 of the diode sets 20 MHz
xtp2    ps2  en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn2    ns2  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

xsp3    ps3  vbp  vdd  vdd  sg13_hv_pmos w=3.5u l=2u    ng=1  $ starve, 7/8 of the diode sets 20 MHz
xip3    r3   r2   ps3  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter, small load
xin3    r3   r2   ns3  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter, small load
xsn3    ns3  vbn  vss  vss  sg13_hv_nmos w=1.75u l=2u   ng=1  $ starve, 7/8 of the diode sets 20 MHz
xtp3    ps3  en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn3    ns3  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

xsp4    ps4  vbp  vdd  vdd  sg13_hv_pmos w=3.5u l=2u    ng=1  $ starve, 7/8 of the diode sets 20 MHz
xip4    r4   r3   ps4  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ ring inverter, small load
xin4    r4   r3   ns4  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ring inverter, small load
xsn4    ns4  vbn  vss  vss  sg13_hv_nmos w=1.75u l=2u   ng=1  $ starve, 7/8 of the diode sets 20 MHz
xtp4    ps4  en   vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1  $ rail tie at rest
xtn4    ns4  enb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ rail tie at rest

* ---------------------------------------------------------------- squaring
* Taken from r3, which rests low, so clk rests low and clkb high.
xqn1    sq   r3   vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ light load on the ring
xqp1    sq   r3   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  $ light load on the ring
xqn2    clk  sq   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ sharpens the slow ring edge
xqp2    clk  sq   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ sharpens the slow ring edge
xqn3    clkb clk  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ fan-out 2
xqp3    clkb clk  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ fan-out 2

* ---------------------------------------------------------------- phase gates
* The phases are complementary with no dead time. Each bottom-plate driver of
* the pump breaks before it makes, so the top plates cross within one edge.
* At rest ph1 is held high and ph2 low: the pump then stops with one plate
* up, where its cross-coupled pair holds both transfer switches in a safe
* state. With both plates down both transfer switches would conduct and
* charge the flying capacitors from vhv to more than vdd.
xgn1    n    en   x    vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, two in series
xgn2    x    clkb vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ NAND pull-down, clkb rests high
xgp1    n    en   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up
xgp2    n    clkb vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ NAND pull-up

xo1n    m    n    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ one stage, matches the ph2 delay
xo1p    m    n    vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ one stage, matches the ph2 delay
xo2n    ph1  m    vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1  $ drives the pump's pre-driver in 1 ns
xo2p    ph1  m    vdd  vdd  sg13_hv_pmos w=6u   l=0.4u  ng=1  $ drives the pump's pre-driver in 1 ns
xo3n    ph2  n    vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1  $ drives the pump's pre-driver in 1 ns
xo3p    ph2  n    vdd  vdd  sg13_hv_pmos w=6u   l=0.4u  ng=1  $ drives the pump's pre-driver in 1 ns

.ends lewstim_osc

* ------------------------------------------------------------------------------
* lewstim_afe.spice    Channel top level, analog blocks and shifters
* ------------------------------------------------------------------------------
* Logic ports are vddd-level controller signals (lo_ prefix inside after the
* shifters). cmp is the comparator decision at vddd level.

.subckt lewstim_afe vdd vddd vss ibias iref e1 e2
+ trim4 trim3 trim2 trim1 trim0 half code5 code4 code3 code2 code1 code0
+ sink_en cal_active cmp_rst cmp_clk p1 p2 n1 n2 dis cmp

* ---------------------------------------------------------------- level shifters
XLt4   vdd vddd vss trim4      ht4     lewstim_levelup
XLt3   vdd vddd vss trim3      ht3     lewstim_levelup
XLt2   vdd vddd vss trim2      ht2     lewstim_levelup
XLt1   vdd vddd vss trim1      ht1     lewstim_levelup
XLt0   vdd vddd vss trim0      ht0     lewstim_levelup
XLth   vdd vddd vss half       hhalf   lewstim_levelup
XLc5   vdd vddd vss code5      hc5     lewstim_levelup
XLc4   vdd vddd vss code4      hc4     lewstim_levelup
XLc3   vdd vddd vss code3      hc3     lewstim_levelup
XLc2   vdd vddd vss code2      hc2     lewstim_levelup
XLc1   vdd vddd vss code1      hc1     lewstim_levelup
XLc0   vdd vddd vss code0      hc0     lewstim_levelup
XLse   vdd vddd vss sink_en    hsink   lewstim_levelup
XLca   vdd vddd vss cal_active hcal    lewstim_levelup
XLcr   vdd vddd vss cmp_rst    hrst    lewstim_levelup
XLck   vdd vddd vss cmp_clk    hclk    lewstim_levelup
XLp1   vdd vddd vss p1         hp1     lewstim_levelup
XLp2   vdd vddd vss p2         hp2     lewstim_levelup
XLn1   vdd vddd vss n1         hn1     lewstim_levelup
XLn2   vdd vddd vss n2         hn2     lewstim_levelup
XLds   vdd vddd vss dis        hdis    lewstim_levelup
XLcmp  vddd vss hcmp cmp               lewstim_leveldown

* ---------------------------------------------------------------- sink
Xcore  vdd vss ibias ht4 ht3 ht2 ht1 ht0 hhalf hc5 hc4 hc3 hc2 hc1 hc0
+      hsink hcal cg x sink iref vxref ib_ota ib_cmp                lewstim_core
Xota   vdd vss vxref x cg ib_ota hsink                              lewstim_ota

* ---------------------------------------------------------------- bridge
Xbridge vdd vss e1 e2 sink hp1 hp2 hn1 hn2 hdis                     lewstim_hbridge

* ---------------------------------------------------------------- calibration comparator
Xcmp   vdd vss iref hclk hrst hcal ib_cmp hcmp                      lewstim_comparator

* ---------------------------------------------------------------- wire loads
XCe1   e1   vss cparasitic c=0.3p                                   $ pad route
XCe2   e2   vss cparasitic c=0.3p
XCrep  iref vss cparasitic c=0.1p
.ends lewstim_afe

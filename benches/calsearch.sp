* lewstim calsearch: static trim search against the reference, then full scale
* ------------------------------------------------------------------------------
* calsearch.sp    Static calibration search and calibrated full scale
* ------------------------------------------------------------------------------

* The comparator decides high, and the controller keeps a trial bit, while
* the replica current is below the reference plus the decision offset.
* -0.68 nA is decision_offset_na of the comparator_decide bench at tt on the
* schematic (worse of the two prior decisions). It is 0.001 % of the
* reference, so one value serves every corner and sample.
.param cmp_offset=-0.68n
.param iref=63u

.include static_sink.inc
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota

.csparam supply={vdd}
.csparam vcm={0.55*vdd}
.csparam threshold={iref + cmp_offset}

.control
set num_threads=1

* ---------------------------------------------------------------- search state
* Made before the first analysis, so that the vectors live in the constant
* plot and survive each operating point's plot. The names avoid the deck's
* nodes code and trim, which an operating point would put in its own plot.
let sar_code  = vector(2)
let sar_trial = vector(2)
let sar_step  = vector(2)
let sar_code[0]  = 16
let sar_trial[0] = 16
let sar_step[0]  = 0

* ---------------------------------------------------------------- calibration state
* code 63, park1 (P1 and N1), half off, replica on into the comparator's
* reset level
alter vn2 dc = 0
alter vn1 dc = $&supply
alter vhf dc = 0
alter vre dc = $&supply
alter vrep dc = $&vcm

* ---------------------------------------------------------------- SAR, MSB first
* A trial bit is kept only while the replica current stays below the
* reference plus the comparator's offset, as the controller keeps it on a
* high decision.
while sar_step[0] < 5
  let sar_code[0] = floor(sar_code[0]/(2*sar_trial[0]))*2*sar_trial[0] + sar_trial[0]
  let now = sar_code[0]
  alter vtrim dc = $&now
  op
  let irep = -i(vrep)
  if irep < threshold
    let verdict = 1
  else
    let verdict = 0
    let sar_code[0] = sar_code[0] - sar_trial[0]
  end
  let irep_ua = irep*1e6
  let index = sar_step[0]
  echo "search step $&index: trim $&now, replica $&irep_ua uA, kept $&verdict"
  destroy
  let sar_trial[0] = sar_trial[0]/2
  let sar_step[0] = sar_step[0] + 1
end

* ---------------------------------------------------------------- calibrated full scale
* half on, replica and reference off, phase A (P1 and N2) into 1 kOhm
let final = sar_code[0]
alter vtrim dc = $&final
alter vhf dc = $&supply
alter vre dc = 0
alter vn1 dc = 0
alter vn2 dc = $&supply
op
let full_scale_ma = i(vmeter)*1e3
let cal_error_pct = (i(vmeter)/1.008e-3 - 1)*100
echo "cal_trim = $&final"
echo "cal_full_scale_ma = $&full_scale_ma"
echo "cal_error_pct = $&cal_error_pct"
rusage totiter traniter
.endc
.end

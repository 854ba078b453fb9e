unit_assist_tau: time constant of the shallowest-to-deepest tap step
* ============================================================================
* assist_tau.sp  tap time constant after the step from code 01 to 00
* ============================================================================

* ---------------------------------------------------------------- timing
.param t_step = 20n
.param tstop  = 420n
.param edge   = 1n

* ---------------------------------------------------------------- supplies
vvdd      vdd       0    {vdd}
vref_vdd  vdd_ref   0    {vdd}

* ---------------------------------------------------------------- inputs
* code 01 until t_step, then 00; the dc values serve the two operating points
vtrim1    trim1_s   0    0
vtrim0    trim0_s   0    dc {vdd} pwl(0 {vdd} {t_step} {vdd} {t_step+edge} 0)
vslp      slp_s     0    0
vdis      dis_s     0    0
rtrim1    trim1_s   trim1      1k
rtrim0    trim0_s   trim0      1k
rslp      slp_s     slp        1k
rdis      dis_s     assist_dis 1k

* ---------------------------------------------------------------- reference and loads
xref      trim1 trim0 assist_dis slp vtap vdd_ref 0 assist_ref

* vtap wire across the columns
cvtap     vtap  0  50f

* 16 clamp gates, headers on as between writes
vwa_ld    wa_ld 0  0
xload0    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload1    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload2    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload3    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload4    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload5    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload6    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload7    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload8    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload9    vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload10   vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload11   vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload12   vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload13   vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload14   vddc_ld  wa_ld vtap 0 vdd 0 colhead
xload15   vddc_ld  wa_ld vtap 0 vdd 0 colhead

.csparam supply = {vdd}
.csparam t_step = {t_step}
.csparam tstop  = {tstop}

.control
save v(vtap)

* ---------------------------------------------------------------- settled levels
* results live in the const plot, so they survive the next analysis
let levels = vector(2)
op
let levels[1] = v(vtap)
alter vtrim0 dc = 0
op
let levels[0] = v(vtap)
alter vtrim0 dc = $&supply

* ---------------------------------------------------------------- step
tran 1n $&tstop 0 2n
let level00 = levels[0]
let level01 = levels[1]
let target = level00 + (level01 - level00) / exp(1)
let t_e = -1
meas tran t_e when v(vtap)=$&target cross=1 from=$&t_step
let v_start = -1
meas tran v_start find v(vtap) at=$&t_step

* ---------------------------------------------------------------- figures
* the step must start from the settled code 01 level
if t_e gt 0 and abs(v_start - level01) lt 0.001 and abs(level00 - level01) gt 0.05
  let tau_ns     = (t_e - t_step) * 1e9
  let level00_mv = level00 * 1000
  let level01_mv = level01 * 1000
  echo "tau_ns = $&tau_ns"
  echo "level00_mv = $&level00_mv"
  echo "level01_mv = $&level01_mv"
else
  echo "error: the step measure failed or did not start settled"
  quit 1
end
.endc
.end

unit_assist_ref: tap settling after a code step and after wake
* ============================================================================
* assist_ref.sp  tap settling after a code step and after wake
* ============================================================================

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* settle is the wait of the trim sequencer between codes, five time
* constants of the shallowest tap at ss_cold.
.param settle = 1.3u
.param period = {settle + 100n}
.param nap    = 1u
.param awake  = {2.5 * settle}
.param cycle  = {nap + awake}
.param s0     = 20n
.param s1     = {s0 + period}
.param s2     = {s0 + 2 * period}
.param s3     = {s0 + 3 * period}
.param w0     = {s0 + 4 * period}
.param w1     = {w0 + cycle}
.param w2     = {w0 + 2 * cycle}
.param w3     = {w0 + 3 * cycle}
.param tstop  = {w0 + 4 * cycle + 10n}
.param edge   = 1n

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vvdd      vdd       0    {vdd}
vref_vdd  vdd_ref   0    {vdd}

* ----------------------------------------------------------------------------
* trim and sleep
* ----------------------------------------------------------------------------
* Code steps 01-00-01-10-11, then four wakes at codes 11, 10, 01 and 00, the
* code changing while the ladder is off. The dc values serve the operating
* points that give the settled level of each code.
vtrim1    trim1_s   0    dc 0 pwl(0 0 {s2} 0 {s2+edge} {vdd}
+                                  {w2+100n} {vdd} {w2+100n+edge} 0)
vtrim0    trim0_s   0    dc 0 pwl(0 {vdd} {s0} {vdd} {s0+edge} 0
+                                  {s1} 0 {s1+edge} {vdd}
+                                  {s2} {vdd} {s2+edge} 0
+                                  {s3} 0 {s3+edge} {vdd}
+                                  {w1+100n} {vdd} {w1+100n+edge} 0
+                                  {w2+100n} 0 {w2+100n+edge} {vdd}
+                                  {w3+100n} {vdd} {w3+100n+edge} 0)
vslp      slp_s     0    dc 0 pwl(0 0 {w0} 0 {w0+edge} {vdd}
+                                  {w0+nap} {vdd} {w0+nap+edge} 0
+                                  {w1} 0 {w1+edge} {vdd}
+                                  {w1+nap} {vdd} {w1+nap+edge} 0
+                                  {w2} 0 {w2+edge} {vdd}
+                                  {w2+nap} {vdd} {w2+nap+edge} 0
+                                  {w3} 0 {w3+edge} {vdd}
+                                  {w3+nap} {vdd} {w3+nap+edge} 0)
vdis      dis_s     0    0
rtrim1    trim1_s   trim1      1k
rtrim0    trim0_s   trim0      1k
rslp      slp_s     slp        1k
rdis      dis_s     assist_dis 1k

* ----------------------------------------------------------------------------
* reference and its loads
* ----------------------------------------------------------------------------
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
.csparam settle = {settle}
.csparam period = {period}
.csparam nap    = {nap}
.csparam awake  = {awake}
.csparam cycle  = {cycle}
.csparam s0     = {s0}
.csparam w0     = {w0}
.csparam tstop  = {tstop}

.control
* results live in the const plot, so they survive each new analysis
let levels = vector(4)
let fails  = 0
let index  = 0

* ---------------------------------------------------------------- settled levels
while index < 4
  let bit1 = floor(index / 2)
  let bit0 = index - 2 * bit1
  let t1 = bit1 * supply
  let t0 = bit0 * supply
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  op
  let levels[index] = v(vtap)
  let index = index + 1
end

* ---------------------------------------------------------------- transient
tran 1n $&tstop 0 10n

* code steps 01-00, 00-01, 01-10 and 10-11
let step_codes = vector(4)
let step_codes[0] = 0
let step_codes[1] = 1
let step_codes[2] = 2
let step_codes[3] = 3
let step_max   = 0
let settle_max = 0
let index      = 0
while index < 4
  let code   = step_codes[index]
  let level  = levels[code]
  let t_step = s0 + index * period
  let t_at   = t_step + settle
  let t_end  = t_step + period
  let excess = abs(v(vtap) - level) - 0.002
  let v_at   = -1
  let t_in   = -1
  meas tran v_at find v(vtap) at=$&t_at
  meas tran t_in when excess=0 cross=last from=$&t_step to=$&t_end
  if v_at lt 0 or t_in lt 0
    let fails = fails + 1
  end
  let step_max   = max(step_max, abs(v_at - level))
  let settle_max = max(settle_max, t_in - t_step)
  let index = index + 1
end

* time constant of the slowest step, 01 to 00
let target = levels[0] + (levels[1] - levels[0]) / exp(1)
let t_e    = -1
meas tran t_e when v(vtap)=$&target cross=1 from=$&s0
if t_e lt 0
  let fails = fails + 1
end
let tau = t_e - s0

* ---------------------------------------------------------------- wake
let wake_codes = vector(4)
let wake_codes[0] = 3
let wake_codes[1] = 2
let wake_codes[2] = 1
let wake_codes[3] = 0
let wake_times = vector(4)
let index = 0
while index < 4
  let code   = wake_codes[index]
  let level  = levels[code]
  let t_wake = w0 + index * cycle + nap
  let t_end  = t_wake + awake
  let excess = abs(v(vtap) - level) - 0.002
  let v_end  = -1
  let t_in   = -1
  meas tran v_end find v(vtap) at=$&t_end
  meas tran t_in when excess=0 cross=last from=$&t_wake to=$&t_end
  if v_end lt 0 or t_in lt 0
    let fails = fails + 1
  else
    if abs(v_end - level) gt 0.002
      let fails = fails + 1
    end
  end
  let wake_times[code] = t_in - t_wake
  let index = index + 1
end

* ---------------------------------------------------------------- supply current
let t_on_a  = s0 + 2 * period - 100n
let t_on_b  = s0 + 2 * period
let t_off_a = w0 + nap - 200n
let t_off_b = w0 + nap
let i_on    = 1
let i_off   = 1
meas tran i_on  avg i(vref_vdd) from=$&t_on_a  to=$&t_on_b
meas tran i_off avg i(vref_vdd) from=$&t_off_a to=$&t_off_b
if i_on gt 0.5 or i_off gt 0.5
  let fails = fails + 1
end

* ---------------------------------------------------------------- figures
let tap_step_mv = step_max * 1000
let settle_ns   = settle_max * 1e9
let tau_ns      = tau * 1e9
let wake_ns     = vecmax(wake_times) * 1e9
let wake_c00_ns = wake_times[0] * 1e9
let wake_c01_ns = wake_times[1] * 1e9
let wake_c10_ns = wake_times[2] * 1e9
let wake_c11_ns = wake_times[3] * 1e9
let standby_ua  = -i_on * 1e6
let sleep_na    = -i_off * 1e9
if fails = 0
  echo "tap_step_mv = $&tap_step_mv"
  echo "settle_ns = $&settle_ns"
  echo "tau_ns = $&tau_ns"
  echo "wake_ns = $&wake_ns"
  echo "wake_c00_ns = $&wake_c00_ns"
  echo "wake_c01_ns = $&wake_c01_ns"
  echo "wake_c10_ns = $&wake_c10_ns"
  echo "wake_c11_ns = $&wake_c11_ns"
  echo "standby_ua = $&standby_ua"
  echo "sleep_na = $&sleep_na"
else
  echo "error: $&fails measures failed or did not settle"
  quit 1
end
.endc
.end

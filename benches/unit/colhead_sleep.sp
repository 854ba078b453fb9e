unit_colhead_sleep: sleep entry, hold and wake of the array and its headers
* ============================================================================
* colhead_sleep.sp  sleep entry, hold and wake of the column supply
* ============================================================================

.param code      = 1
.param trim_code = {code}
.param trim1_v   = {vdd * floor(trim_code / 2)}
.param trim0_v   = {vdd * (trim_code - 2 * floor(trim_code / 2))}

.include netlist/array16x16.spice
.include tests/cases/leakage.ic.spice

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
* The headers and the bitlines have their own supplies, and every column
* returns through vcolumn_vss, so the array's own current is seen from both
* sides. The tap ladder runs from vdd.
vvdd      vdd      0    {vdd}
vhead_vdd vdd_head 0    {vdd}
vcolumn_vss col_vss 0   0
vtrim1    trim1_s  0    {trim1_v}
vtrim0    trim0_s  0    {trim0_v}
rtrim1    trim1_s  trim1      1k
rtrim0    trim0_s  trim0      1k

* ----------------------------------------------------------------------------
* sleep sequence
* ----------------------------------------------------------------------------
* slp and wa rise at 2 ns. The ladder stays on for the 10 ns entry window,
* then turns off and vtap is pulled to vdd. slp falls at 340 ns and wa 5 ns
* later.
vslp      slp      0    pwl(0 0 2n 0 2.1n {vdd} 340n {vdd} 340.1n 0)
vwa       wa_s     0    pwl(0 0 2n 0 2.1n {vdd} 345n {vdd} 345.1n 0)
rwa       wa_s     wa   1k
cwa       wa       0    20f
vdis      dis_s    0    pwl(0 0 12n 0 12.1n {vdd} 340n {vdd} 340.1n 0)
rdis      dis_s    assist_dis 1k
vpull     pull_n   0    pwl(0 {vdd} 12n {vdd} 12.1n 0 340n 0 340.1n {vdd})
* vtap pull-up of the ladder in sleep
xpull     vtap pull_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* reference, headers and array
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis assist_dis vtap vdd 0 assist_ref
* vtap wire across the columns
cvtap     vtap     0    50f

* bitlines precharged, wordlines off
vbl       bl_s     0    {vdd}
vwl       wl       0    0

xarray
+ bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s
+ bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s bl_s
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7
+ vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ col_vss array16x16

xhead0    vddc0  wa vtap slp vdd_head col_vss colhead
xhead1    vddc1  wa vtap slp vdd_head col_vss colhead
xhead2    vddc2  wa vtap slp vdd_head col_vss colhead
xhead3    vddc3  wa vtap slp vdd_head col_vss colhead
xhead4    vddc4  wa vtap slp vdd_head col_vss colhead
xhead5    vddc5  wa vtap slp vdd_head col_vss colhead
xhead6    vddc6  wa vtap slp vdd_head col_vss colhead
xhead7    vddc7  wa vtap slp vdd_head col_vss colhead
xhead8    vddc8  wa vtap slp vdd_head col_vss colhead
xhead9    vddc9  wa vtap slp vdd_head col_vss colhead
xhead10   vddc10 wa vtap slp vdd_head col_vss colhead
xhead11   vddc11 wa vtap slp vdd_head col_vss colhead
xhead12   vddc12 wa vtap slp vdd_head col_vss colhead
xhead13   vddc13 wa vtap slp vdd_head col_vss colhead
xhead14   vddc14 wa vtap slp vdd_head col_vss colhead
xhead15   vddc15 wa vtap slp vdd_head col_vss colhead

.csparam supply = {vdd}

.control
set num_threads=1
save v(vddc15) v(wa) v(slp) i(vhead_vdd) i(vbl) i(vcolumn_vss)

let level    = -1
let drift    = -1
let window   = -1
let sleep_ua = -1
let restore  = -1
let ran      = 0
let half     = 0
let target   = 0

tran 0.1n 360n

* retention level 20 ns after the window, when vtap is back at vdd
meas tran vddc_window find v(vddc15) at=12n
meas tran vddc_start  find v(vddc15) at=32n
meas tran vddc_low    min  v(vddc15) from=32n to=332n
meas tran vddc_high   max  v(vddc15) from=32n to=332n

* array current, the larger of what vdd gives and what vss takes
meas tran head_avg   avg i(vhead_vdd)    from=32n to=332n
meas tran bl_avg     avg i(vbl)          from=32n to=332n
meas tran vss_avg    avg i(vcolumn_vss)  from=32n to=332n

* wake, wa falling to vddc within 50 mV of vdd
let half   = supply / 2
let target = supply - 0.05
meas tran wa_down when v(wa) = $&half fall=1 from=340n
meas tran t_back  when v(vddc15) = $&target rise=1 from=340n

let ran = 1
if vddc_start < 0.1
  let ran = 0
end
if t_back < wa_down
  let ran = 0
end
if ran > 0
  let level    = vddc_start * 1000
  let window   = vddc_window * 1000
  let drift    = max(vddc_high - vddc_start, vddc_start - vddc_low) * 1000
  let supplied = -(head_avg + bl_avg)
  let sleep_ua = max(supplied, vss_avg) * 1e6
  let column_na = sleep_ua * 1000 / 16
  let restore  = (t_back - wa_down) * 1e9
  echo "window_level_mv = $&window"
  echo "retention_mv = $&level"
  echo "retention_drift_mv = $&drift"
  echo "column_sleep_na = $&column_na"
  echo "sleep_ua = $&sleep_ua"
  echo "wake_restore_ns = $&restore"
else
  echo "error: a measure did not run"
  quit 1
end
.endc
.end

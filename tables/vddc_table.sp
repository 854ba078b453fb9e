vddc_table: assisted cell supply level for each trim code
* ============================================================================
* vddc_table.sp  assisted cell supply level per trim code
* ============================================================================

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vvdd      vdd       0    {vdd}
vref_vdd  vdd_ref   0    {vdd}
vhead_vdd vdd_head  0    {vdd}

* ----------------------------------------------------------------------------
* static inputs
* ----------------------------------------------------------------------------
vtrim1    trim1_s   0    0
vtrim0    trim0_s   0    0
vdis      dis_s     0    0
vwa       wa_s      0    {vdd}
rtrim1    trim1_s   trim1     1k
rtrim0    trim0_s   trim0     1k
rdis      dis_s     assist_dis 1k
rwa       wa_s      wa        1k

* ----------------------------------------------------------------------------
* reference, header and column
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis 0 vtap vdd_ref 0 assist_ref
xhead     vddc  wa    vtap 0  vdd_head 0 colhead

* vtap wire across the 16 columns and the other 15 clamp gates
cvtap     vtap  0  50f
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
vwa_ld    wa_ld 0 0

* bitlines held at vdd as by the precharge, wordlines off
vbl       bl    0  {vdd}
vblb      blb   0  {vdd}
xc0       bl blb 0 vddc 0 bitcell
xc1       bl blb 0 vddc 0 bitcell
xc2       bl blb 0 vddc 0 bitcell
xc3       bl blb 0 vddc 0 bitcell
xc4       bl blb 0 vddc 0 bitcell
xc5       bl blb 0 vddc 0 bitcell
xc6       bl blb 0 vddc 0 bitcell
xc7       bl blb 0 vddc 0 bitcell
xc8       bl blb 0 vddc 0 bitcell
xc9       bl blb 0 vddc 0 bitcell
xc10      bl blb 0 vddc 0 bitcell
xc11      bl blb 0 vddc 0 bitcell
xc12      bl blb 0 vddc 0 bitcell
xc13      bl blb 0 vddc 0 bitcell
xc14      bl blb 0 vddc 0 bitcell
xc15      bl blb 0 vddc 0 bitcell

* n-well and supply wire of the column
cvddc     vddc  0  15f

* Each level is the end of a transient that starts from idle with the cells
* holding alternating data. An operating point here can land every cell of
* the column on its metastable point, and their crowbar current then pulls
* the level down by several millivolts (seen at sf_hot, code 11).
.ic v(vddc)={vdd} v(xc0.q)={0} v(xc0.qb)={vdd}
+ v(xc1.q)={vdd} v(xc1.qb)={0}
+ v(xc2.q)={0} v(xc2.qb)={vdd}
+ v(xc3.q)={vdd} v(xc3.qb)={0}
+ v(xc4.q)={0} v(xc4.qb)={vdd}
+ v(xc5.q)={vdd} v(xc5.qb)={0}
+ v(xc6.q)={0} v(xc6.qb)={vdd}
+ v(xc7.q)={vdd} v(xc7.qb)={0}
+ v(xc8.q)={0} v(xc8.qb)={vdd}
+ v(xc9.q)={vdd} v(xc9.qb)={0}
+ v(xc10.q)={0} v(xc10.qb)={vdd}
+ v(xc11.q)={vdd} v(xc11.qb)={0}
+ v(xc12.q)={0} v(xc12.qb)={vdd}
+ v(xc13.q)={vdd} v(xc13.qb)={0}
+ v(xc14.q)={0} v(xc14.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)={0}

.csparam supply = {vdd}

.control
* results live in the const plot, so they survive each new analysis
let levels = vector(4)
let drift  = vector(4)
let ladder = 0
let index  = 0
while index < 4
  let bit1 = floor(index / 2)
  let bit0 = index - 2 * bit1
  let t1 = bit1 * supply
  let t0 = bit0 * supply
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  tran 0.2n 300n
  meas tran vend   find v(vddc) at=300n
  meas tran vearly find v(vddc) at=250n
  let levels[index] = vend
  let drift[index]  = abs(vend - vearly)
  if index = 1
    meas tran iladder find i(vref_vdd) at=300n
    let ladder = -iladder
  end
  let index = index + 1
end

setplot const
let c00 = levels[0] * 1000
let c01 = levels[1] * 1000
let c10 = levels[2] * 1000
let c11 = levels[3] * 1000
let step_min = min(c00 - c01, min(c01 - c10, c10 - c11))
let drift_mv = vecmax(drift) * 1000
let ladder_ua = ladder * 1e6
echo "vddc_c00_mv = $&c00"
echo "vddc_c01_mv = $&c01"
echo "vddc_c10_mv = $&c10"
echo "vddc_c11_mv = $&c11"
echo "step_min_mv = $&step_min"
echo "ladder_ua = $&ladder_ua"
echo "drift_mv = $&drift_mv"
.endc
.end

unit_colhead: collapse, level, restore and idle current of one column
* ============================================================================
* colhead.sp  column header collapse and restore at code 01
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}
vhead_vdd vdd_head 0    {vdd}
vtrim1    trim1_s  0    0
vtrim0    trim0_s  0    {vdd}
vdis      dis_s    0    0
rtrim1    trim1_s  trim1      1k
rtrim0    trim0_s  trim0      1k
rdis      dis_s    assist_dis 1k

* ----------------------------------------------------------------------------
* wa pulse as in a write
* ----------------------------------------------------------------------------
vwa_n     wa_s     0    pulse({vdd} 0 1.0n 100p 100p 10.0n 100n)
rwa       wa_s     wa_in      1k
xwa_p     wa  wa_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwa_n     wa  wa_in 0   0   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
* wa wire across the 16 headers
cwa       wa  0    20f

* ----------------------------------------------------------------------------
* column, wordlines off, bitlines precharged
* ----------------------------------------------------------------------------
vbl       bl_s     0    {vdd}
vblb      blb_s    0    {vdd}
rbl       bl_s     bl   10
rblb      blb_s    blb  10
cbl       bl       0    10f
cblb      blb      0    10f

xref      trim1 trim0 assist_dis 0 vtap vdd 0 assist_ref
xhead     vddc  wa    vtap 0 vdd_head 0 colhead
* vtap wire across the columns
cvtap     vtap  0     50f
* n-well and supply wire of the column
cvddc     vddc  0     15f

xc0       bl   blb  0    vddc 0 bitcell
xc1       bl   blb  0    vddc 0 bitcell
xc2       bl   blb  0    vddc 0 bitcell
xc3       bl   blb  0    vddc 0 bitcell
xc4       bl   blb  0    vddc 0 bitcell
xc5       bl   blb  0    vddc 0 bitcell
xc6       bl   blb  0    vddc 0 bitcell
xc7       bl   blb  0    vddc 0 bitcell
xc8       bl   blb  0    vddc 0 bitcell
xc9       bl   blb  0    vddc 0 bitcell
xc10      bl   blb  0    vddc 0 bitcell
xc11      bl   blb  0    vddc 0 bitcell
xc12      bl   blb  0    vddc 0 bitcell
xc13      bl   blb  0    vddc 0 bitcell
xc14      bl   blb  0    vddc 0 bitcell
xc15      bl   blb  0    vddc 0 bitcell

* the other 15 columns, which collapse with this one and share vtap
xhead1    vddc1  wa   vtap 0 vdd 0 colhead
cvddc1    vddc1  0    40f
xhead2    vddc2  wa   vtap 0 vdd 0 colhead
cvddc2    vddc2  0    40f
xhead3    vddc3  wa   vtap 0 vdd 0 colhead
cvddc3    vddc3  0    40f
xhead4    vddc4  wa   vtap 0 vdd 0 colhead
cvddc4    vddc4  0    40f
xhead5    vddc5  wa   vtap 0 vdd 0 colhead
cvddc5    vddc5  0    40f
xhead6    vddc6  wa   vtap 0 vdd 0 colhead
cvddc6    vddc6  0    40f
xhead7    vddc7  wa   vtap 0 vdd 0 colhead
cvddc7    vddc7  0    40f
xhead8    vddc8  wa   vtap 0 vdd 0 colhead
cvddc8    vddc8  0    40f
xhead9    vddc9  wa   vtap 0 vdd 0 colhead
cvddc9    vddc9  0    40f
xhead10   vddc10 wa   vtap 0 vdd 0 colhead
cvddc10   vddc10 0    40f
xhead11   vddc11 wa   vtap 0 vdd 0 colhead
cvddc11   vddc11 0    40f
xhead12   vddc12 wa   vtap 0 vdd 0 colhead
cvddc12   vddc12 0    40f
xhead13   vddc13 wa   vtap 0 vdd 0 colhead
cvddc13   vddc13 0    40f
xhead14   vddc14 wa   vtap 0 vdd 0 colhead
cvddc14   vddc14 0    40f
xhead15   vddc15 wa   vtap 0 vdd 0 colhead
cvddc15   vddc15 0    40f

* alternating data
.ic v(xc0.q)={vdd} v(xc0.qb)={0}
+ v(xc1.q)={0} v(xc1.qb)={vdd}
+ v(xc2.q)={vdd} v(xc2.qb)={0}
+ v(xc3.q)={0} v(xc3.qb)={vdd}
+ v(xc4.q)={vdd} v(xc4.qb)={0}
+ v(xc5.q)={0} v(xc5.qb)={vdd}
+ v(xc6.q)={vdd} v(xc6.qb)={0}
+ v(xc7.q)={0} v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)={0}
+ v(xc9.q)={0} v(xc9.qb)={vdd}
+ v(xc10.q)={vdd} v(xc10.qb)={0}
+ v(xc11.q)={0} v(xc11.qb)={vdd}
+ v(xc12.q)={vdd} v(xc12.qb)={0}
+ v(xc13.q)={0} v(xc13.qb)={vdd}
+ v(xc14.q)={vdd} v(xc14.qb)={0}
+ v(xc15.q)={0} v(xc15.qb)={vdd}

.csparam supply = {vdd}

.control
let level    = 0
let t_rise   = 0
let index    = 0
let outside  = 0
let settle   = -1
let restore  = -1
let target   = 0
let half     = 0

tran 10p 40n

* level just before wa falls
let half = supply / 2
meas tran wa_up   when v(wa) = $&half rise=1
meas tran wa_down when v(wa) = $&half fall=1
meas tran vddc_end find v(vddc) at=10.9n
let level  = vddc_end
let t_rise = wa_up

* settling: last sample outside the 50 mV band while wa is high
let times = time
let index = 0
while index < length(times)
  if times[index] > t_rise
    if times[index] < 10.9e-9
      if abs(v(vddc)[index] - level) > 0.05
        let outside = times[index]
      end
    end
  end
  let index = index + 1
end
let settle = (outside - t_rise) * 1e9

let target = supply - 0.05
meas tran t_back when v(vddc) = $&target rise=1 from=10n
let restore = (t_back - wa_down) * 1e9

meas tran vtap_dc  find v(vtap) at=0.9n
meas tran vtap_low min  v(vtap) from=1n to=10.9n
let vtap_dip = (vtap_dc - vtap_low) * 1000

meas tran idle avg i(vhead_vdd) from=30n to=40n
meas tran assist avg i(vhead_vdd) from=6n to=10n
let assist_ua = -assist * 1e6
let idle_na  = -idle * 1e9
let level_mv = level * 1000
echo "settle_ns = $&settle"
echo "level_mv = $&level_mv"
echo "restore_ns = $&restore"
echo "idle_na = $&idle_na"
echo "vtap_dip_mv = $&vtap_dip"
echo "assist_ua = $&assist_ua"
.endc
.end

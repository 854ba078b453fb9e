hold_snm: hold butterfly of an unselected cell at the dip of a code 11 write
* ============================================================================
* hold_snm.sp  hold margin of unselected cells during a write
* ============================================================================

.param code      = 3
.param trim_code = {code}
.param trim1_v   = {vdd * floor(trim_code / 2)}
.param trim0_v   = {vdd * (trim_code - 2 * floor(trim_code / 2))}

.include benches/write_header.spice

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}
vtrim1    trim1_s  0    {trim1_v}
vtrim0    trim0_s  0    {trim0_v}
vdis      dis_s    0    0
rtrim1    trim1_s  trim1      1k
rtrim0    trim0_s  trim0      1k
rdis      dis_s    assist_dis 1k

* ----------------------------------------------------------------------------
* write timing
* ----------------------------------------------------------------------------
* vwa_dc is 0 in the write; the run that finds the assisted level sets it
* to -vdd so the inverter input sits low and wa stays high.
* wa driver, standing for the ctrl buffer
vwa_n     wa_p     0    pulse({vdd} 0 1.0n 100p 100p 10.0n 100n)
vwa_dc    wa_s     wa_p 0
rwa       wa_s     wa_in      1k
xwa_p     wa  wa_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwa_n     wa  wa_in 0   0   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
* wa wire across the 16 headers
cwa       wa  0    20f

* wordline
vwl       wl_s     0    pulse(0 {vdd} 1.5n 150p 150p 9.0n 100n)
rwl       wl_s     wl_sel     1k
* the other 15 cells of the row and the wordline wire
cwl       wl_sel   0    25f
vwl_off   wl_off   0    0

* ----------------------------------------------------------------------------
* bitlines, driven as in a write of 0
* ----------------------------------------------------------------------------
vbl       bl_s     0    0
vblb      blb_s    0    {vdd}
rbl       bl_s     bl   10
rblb      blb_s    blb  10
* bitline wire
cbl       bl       0    10f
cblb      blb      0    10f

* ----------------------------------------------------------------------------
* reference, header and column
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis 0 vtap vdd 0 assist_ref
xhead     vddc  wa    vtap 0 vdd 0 colhead
* vtap wire across the columns
cvtap     vtap  0     50f
* n-well junction of the column as drawn, which the kit's well diode puts
* at 35 to 40 fF over 0.8 to 1.8 V. A capacitor stands in for the diode,
* whose model sends every DC point of a mismatch sample into gmin stepping.
* The strap is in the extracted cells.
cwell     vddc  0     38f

xc0       bl   blb  wl_sel vddc 0 bitcell
xc1       bl   blb  wl_off vddc 0 bitcell
xc2       bl   blb  wl_off vddc 0 bitcell
xc3       bl   blb  wl_off vddc 0 bitcell
xc4       bl   blb  wl_off vddc 0 bitcell
xc5       bl   blb  wl_off vddc 0 bitcell
xc6       bl   blb  wl_off vddc 0 bitcell
xc7       bl   blb  wl_off vddc 0 bitcell
xc8       bl   blb  wl_off vddc 0 bitcell
xc9       bl   blb  wl_off vddc 0 bitcell
xc10      bl   blb  wl_off vddc 0 bitcell
xc11      bl   blb  wl_off vddc 0 bitcell
xc12      bl   blb  wl_off vddc 0 bitcell
xc13      bl   blb  wl_off vddc 0 bitcell
xc14      bl   blb  wl_off vddc 0 bitcell
xc15      bl   blb  wl_off vddc 0 bitcell

* the other 15 columns (benches/write_header.spice), which collapse with
* this one and share vtap, each
* with 55 fF of cell devices, 24 fF of extracted strap and 38 fF of well
xhead1    vddc1  wa   vtap vdd 0 header_write
cvddc1   vddc1  0    117f
xhead2    vddc2  wa   vtap vdd 0 header_write
cvddc2   vddc2  0    117f
xhead3    vddc3  wa   vtap vdd 0 header_write
cvddc3   vddc3  0    117f
xhead4    vddc4  wa   vtap vdd 0 header_write
cvddc4   vddc4  0    117f
xhead5    vddc5  wa   vtap vdd 0 header_write
cvddc5   vddc5  0    117f
xhead6    vddc6  wa   vtap vdd 0 header_write
cvddc6   vddc6  0    117f
xhead7    vddc7  wa   vtap vdd 0 header_write
cvddc7   vddc7  0    117f
xhead8    vddc8  wa   vtap vdd 0 header_write
cvddc8   vddc8  0    117f
xhead9    vddc9  wa   vtap vdd 0 header_write
cvddc9   vddc9  0    117f
xhead10   vddc10 wa   vtap vdd 0 header_write
cvddc10  vddc10 0    117f
xhead11   vddc11 wa   vtap vdd 0 header_write
cvddc11  vddc11 0    117f
xhead12   vddc12 wa   vtap vdd 0 header_write
cvddc12  vddc12 0    117f
xhead13   vddc13 wa   vtap vdd 0 header_write
cvddc13  vddc13 0    117f
xhead14   vddc14 wa   vtap vdd 0 header_write
cvddc14  vddc14 0    117f
xhead15   vddc15 wa   vtap vdd 0 header_write
cvddc15  vddc15 0    117f

* selected cell holds 1, the rest alternate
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
* the same data for the operating points of the sweeps
.nodeset v(xc0.q)={vdd} v(xc0.qb)={0}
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

* ----------------------------------------------------------------------------
* unselected cell at the dip
* ----------------------------------------------------------------------------
* Its supply is set to the lowest vddc of the write before the sweeps.
vhold     vddc_hold 0   {vdd}
xcell     bl    blb   wl_off vddc_hold 0 bitcell

* Each node is forced through a resistor that alter switches between
* 1e-3 ohm and 1e12 ohm, so both sweeps see the same cell.
vforce_q  force_q  0    0
vforce_qb force_qb 0    0
rforce_q  force_q  xcell.q   1e12
rforce_qb force_qb xcell.qb  1e12

.csparam supply = {vdd}

.control
* curves kept in the const plot, declared before the first analysis
let ax = 0
let ay = 0
let bx = 0
let by = 0
let dip     = 0
let written = 0
let level   = 0
let vddc_level_mv = 0
let half    = 0

* write of 0 into the selected cell, lowest vddc while the wordline is on
tran 10p 16n
let half = supply / 2
meas tran wl_up   when v(wl_sel) = $&half rise=1
meas tran wl_down when v(wl_sel) = $&half fall=1
meas tran vddc_min min v(vddc) from=$&wl_up to=$&wl_down
meas tran q_end  find v(xc0.q)  at=16n
meas tran qb_end find v(xc0.qb) at=16n
let dip = vddc_min
if qb_end > q_end
  let written = 1
end

* assisted level, from a long transient with wa held high
let wa_on = -supply
alter vwa_dc dc = $&wa_on
tran 0.2n 300n
meas tran level find v(vddc) at=300n
let vddc_level_mv = level * 1000
echo "vddc_level_mv = $&vddc_level_mv"
alter vwa_dc dc = 0

* butterfly at the dip
alter vhold dc = $&dip
set vsupply = $&supply

alter rforce_q  = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $vsupply 5m
wrdata hold_snm_a.txt v(xcell.qb)
let ax = v(xcell.q)
let ay = v(xcell.qb)

alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $vsupply 5m
wrdata hold_snm_b.txt v(xcell.q)
let bx = v(xcell.q)
let by = v(xcell.qb)

setplot const
let vddc_min_mv = dip * 1000
echo "vddc_min_mv = $&vddc_min_mv"
echo "written = $&written"

* rough SNM
* Side of the largest square in each lobe, taken along diagonals of slope 1
* (x - y constant), with curve b interpolated onto each point of curve a.
let npts  = length(ax)
let side  = ax * 0
let valid = ax * 0
let j     = length(bx) - 2
let i     = 0
while i < npts
  let c = ax[i] - ay[i]
  let moving = 1
  while moving > 0
    let moving = 0
    if j > 0
      if bx[j] - by[j] < c
        let j = j - 1
        let moving = 1
      end
    end
  end
  let c0 = bx[j] - by[j]
  let c1 = bx[j + 1] - by[j + 1]
  if c0 >= c
    if c >= c1
      if c0 > c1
        let xb = bx[j] + (bx[j + 1] - bx[j]) * (c - c0) / (c1 - c0)
        let side[i] = ax[i] - xb
        let valid[i] = 1
      end
    end
  end
  let i = i + 1
end

* smaller of the two lobes
let upper = 0
let lower = 0
let i = 0
while i < npts
  if valid[i] > 0
    let upper = max(upper, side[i])
    let lower = max(lower, -side[i])
  end
  let i = i + 1
end
let rough_snm = min(upper, lower) * 1000
echo "rough_snm_mv = $&rough_snm"
.endc
.end
